.subckt clkbuf_model inp inn outp outn tapp tapn ibias vbcm vdd vss
+ params: td=156p ttap=10p vw=0.05 swing=0.35 rtap=200 rout=50 cin=20f isup=2m

* td and ttap are the delays for a settled input step. Each is made by a single RC, so at 6 GHz, where
* the RC does not quite settle in half a cycle, the delay is a few ps shorter.

* LOADS AND SUPPLY
Cinp inp vss {cin}
Cinn inn vss {cin}
Rbcm vbcm vss 10meg
Vib ibias ib 0
Rib ib vss 10k
Bsup vdd vss I = {isup}*i(Vib)/50u

* COMPARATOR
Bcmp c vss V = tanh(v(inp,inn)/{vw})

* CML TAP
Rtap c t 1k
Ctap t vss {ttap/(1k*ln(2))}
Btp tp vss V = v(vdd,vss) - 0.5*{swing}*(1 - tanh(2*v(t)))
Btn tn vss V = v(vdd,vss) - 0.5*{swing}*(1 + tanh(2*v(t)))
Rtp tp tapp {rtap}
Rtn tn tapn {rtap}

* CMOS DRIVERS
* The drivers charge their loads from vdd, so the charging current is drawn from vdd here.
Rdrv c d 1k
Cdrv d vss {td/(1k*ln(2))}
Bop op vss V = 0.5*v(vdd,vss)*(1 + tanh(4*v(d)))
Bon on vss V = 0.5*v(vdd,vss)*(1 - tanh(4*v(d)))
Vop op opx 0
Von on onx 0
Rop opx outp {rout}
Ron onx outn {rout}
Bdrv vdd vss I = max(i(Vop), 0) + max(i(Von), 0)
.ends
