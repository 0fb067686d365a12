.subckt bias_model en ib_feed ib_bufi ib_bufq ib_div1 ib_div2 ib_dummy ib_cp ib_mon vbvar vbcm vref vdd vss
+ params: ib=50u vref0=0.6 vbcm0=1.0 vbvar0=0.2 rout=100 iq=200u vw=0.05

* Each current fades out within 0.2 V of vdd, as a mirror would, so an open pin settles instead of
* running away.

Ben on vss V = 0.5*(1 + tanh((v(en,vss) - 0.5*v(vdd,vss))/{vw}))
Bsup vdd vss I = {iq}*v(on)

* CURRENTS
Bfeed vdd ib_feed I = {ib}*v(on)*0.5*(1 + tanh((v(vdd,ib_feed) - 0.2)/0.05))
Bbufi vdd ib_bufi I = {ib}*v(on)*0.5*(1 + tanh((v(vdd,ib_bufi) - 0.2)/0.05))
Bbufq vdd ib_bufq I = {ib}*v(on)*0.5*(1 + tanh((v(vdd,ib_bufq) - 0.2)/0.05))
Bdiv1 vdd ib_div1 I = {ib}*v(on)*0.5*(1 + tanh((v(vdd,ib_div1) - 0.2)/0.05))
Bdiv2 vdd ib_div2 I = {ib}*v(on)*0.5*(1 + tanh((v(vdd,ib_div2) - 0.2)/0.05))
Bdummy vdd ib_dummy I = {ib}*v(on)*0.5*(1 + tanh((v(vdd,ib_dummy) - 0.2)/0.05))
Bcp vdd ib_cp I = {ib}*v(on)*0.5*(1 + tanh((v(vdd,ib_cp) - 0.2)/0.05))
Bmon vdd ib_mon I = {ib}*v(on)*0.5*(1 + tanh((v(vdd,ib_mon) - 0.2)/0.05))
Rfeed ib_feed vss 100meg
Rbufi ib_bufi vss 100meg
Rbufq ib_bufq vss 100meg
Rdiv1 ib_div1 vss 100meg
Rdiv2 ib_div2 vss 100meg
Rdummy ib_dummy vss 100meg
Rcp ib_cp vss 100meg
Rmon ib_mon vss 100meg

* VOLTAGES
Bvref ovref vss V = {vref0}*v(on)
Bvbcm ovbcm vss V = {vbcm0}*v(on)
Bvbvar ovbvar vss V = {vbvar0}*v(on)
Rvref ovref vref {rout}
Rvbcm ovbcm vbcm {rout}
Rvbvar ovbvar vbvar {rout}
.ends
