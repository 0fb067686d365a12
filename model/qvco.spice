.subckt qvco_model p1i n1i p1q n1q vtune vbvar band4 band3 band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0 ibias vdd vss
+ params: f0=6.0e9 v0=0.6 kvco=-150e6 fband=-30e6 band0=16
+ qerr=0 qstep=0.25 amp=0.45 vcm=0.55 rout=100 cvt=0.4p phase0=0 isup=8m

* f0 is the frequency at vtune = v0 and band code band0. fband < 0 because a higher band code adds
* capacitance. qerr and qstep (per trim LSB from code 32) are in degrees and delay the Q tank.

* LOADS AND SUPPLY
Vib ibias ib 0
Rib ib vss 10k
Rvb vbvar vss 10meg
Cvt vtune vss {cvt}
Bsup vdd vss I = {isup}*i(Vib)/50u

* CODES
Bband band vss V = (v(band4,vss) > 0.5*v(vdd,vss) ? 16 : 0) + (v(band3,vss) > 0.5*v(vdd,vss) ? 8 : 0)
+ + (v(band2,vss) > 0.5*v(vdd,vss) ? 4 : 0) + (v(band1,vss) > 0.5*v(vdd,vss) ? 2 : 0)
+ + (v(band0,vss) > 0.5*v(vdd,vss) ? 1 : 0)
Btrim trim vss V = (v(trim5,vss) > 0.5*v(vdd,vss) ? 32 : 0) + (v(trim4,vss) > 0.5*v(vdd,vss) ? 16 : 0)
+ + (v(trim3,vss) > 0.5*v(vdd,vss) ? 8 : 0) + (v(trim2,vss) > 0.5*v(vdd,vss) ? 4 : 0)
+ + (v(trim1,vss) > 0.5*v(vdd,vss) ? 2 : 0) + (v(trim0,vss) > 0.5*v(vdd,vss) ? 1 : 0)

* PHASE INTEGRATOR
* The phase in cycles is the voltage on cycles. The current is held off at the operating point, so the
* run starts at phase0 whatever the tuning voltage.
Bint vss cycles I = (time <= 0) ? 0 : 1e-9*({f0} + {fband}*(v(band) - {band0}) + {kvco}*(v(vtune,vss) - {v0}))
Ccycles cycles vss 1n
Rcycles cycles vss 1e12

* PRIMARIES
Bpi ai vss V = {vcm} + {amp}*sin(2*pi*({phase0} + v(cycles)))
Bni bi vss V = {vcm} - {amp}*sin(2*pi*({phase0} + v(cycles)))
Bpq aq vss V = {vcm} + {amp}*sin(2*pi*({phase0} + v(cycles) - 0.25 - ({qerr} + {qstep}*(v(trim) - 32))/360))
Bnq bq vss V = {vcm} - {amp}*sin(2*pi*({phase0} + v(cycles) - 0.25 - ({qerr} + {qstep}*(v(trim) - 32))/360))
Rpi ai p1i {rout}
Rni bi n1i {rout}
Rpq aq p1q {rout}
Rnq bq n1q {rout}
.ends
