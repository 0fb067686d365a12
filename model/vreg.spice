.subckt vreg_model en vref vclk vdd vss params: gain=1.667 dropout=0.1 rout=1 iq=100u vw=0.05

* The load current on vclk is drawn from vdd, as through the pass device.

Rvref vref vss 10meg
Ben on vss V = 0.5*(1 + tanh((v(en,vss) - 0.5*v(vdd,vss))/{vw}))
Bout o vss V = v(on)*min({gain}*v(vref,vss), v(vdd,vss) - {dropout})
Vout o ox 0
Rout ox vclk {rout}
Bsup vdd vss I = max(i(Vout), 0) + {iq}*v(on)
.ends
