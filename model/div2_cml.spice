.subckt div2_cml_model ckp ckn outp outn ibias vdd vss
+ params: tau=15p vw=0.03 swing=0.35 rout=200 cin=10f q=0 isup=1m

* q is the output bit at the start (outp high for 1).

.param slave0 = {2*q - 1}
.param master0 = {1 - 2*q}

* LOADS AND SUPPLY
Cckp ckp vss {cin}
Cckn ckn vss {cin}
Vib ibias ib 0
Rib ib vss 10k
Bsup vdd vss I = {isup}*i(Vib)/50u

* LATCHES
* Each latch state is a normalised voltage that tracks its input with time constant tau while enabled.
* At the operating point a strong pull sets the start state instead.
Bclk clk vss V = 0.5*(1 + tanh(v(ckp,ckn)/{vw}))
Bm vss m I = (time <= 0) ? 1e3*({master0} - v(m)) : (1p/{tau})*(1 - v(clk))*(tanh(-3*v(s)) - v(m))
Bs vss s I = (time <= 0) ? 1e3*({slave0} - v(s)) : (1p/{tau})*v(clk)*(tanh(3*v(m)) - v(s))
Cm m vss 1p
Cs s vss 1p

* OUTPUTS
Bop op vss V = v(vdd,vss) - 0.5*{swing}*(1 - v(s))
Bon on vss V = v(vdd,vss) - 0.5*{swing}*(1 + v(s))
Rop op outp {rout}
Ron on outn {rout}
.ends
