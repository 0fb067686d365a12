.subckt cp_model up upb dn dnb out cal_hold vref ibias vdd vss
+ params: icp=120u mismatch=0 headroom=0.15 ghold=1m vw=0.05 isup=0.5m

* The pump current follows the bias current in ibias, icp at 50 uA. mismatch is the up current's excess
* over the down current, split evenly. Each current fades out within headroom of its rail.

* LOADS AND SUPPLY
Vib ibias ib 0
Rib ib vss 10k
Rvref vref vss 10meg
Bsup vdd vss I = {isup}*i(Vib)/50u

* SWITCHES
Bsu su vss V = 0.5*(1 + tanh(v(up,upb)/{vw}))
Bsd sd vss V = 0.5*(1 + tanh(v(dn,dnb)/{vw}))
Bhold hold vss V = 0.5*(1 + tanh((v(cal_hold,vss) - 0.5*v(vdd,vss))/{vw}))

* CURRENTS
Bpump vss out I = (1 - v(hold))*{icp}*(i(Vib)/50u)*(
+   v(su)*(1 + 0.5*{mismatch})*0.5*(1 + tanh((v(vdd,out) - {headroom})/0.03))
+ - v(sd)*(1 - 0.5*{mismatch})*0.5*(1 + tanh((v(out,vss) - {headroom})/0.03)))
+ + v(hold)*{ghold}*v(vref,out)
.ends
