Kisqua behavioural closed loop: lock from 100 ps late and vtune 10 mV on the slow side

.include $ROOT/model/bias.spice
.include $ROOT/model/vreg.spice
.include $ROOT/model/qvco.spice
.include $ROOT/model/clkbuf.spice
.include $ROOT/model/div2_cml.spice
.include $ROOT/model/div6_tspc.spice
.include $ROOT/model/pfd.spice
.include $ROOT/model/cp.spice
.include $ROOT/model/lf.spice

* OSCILLATOR AND START
.param f0=6.0e9 v0=0.6 kvco=-150e6
.param fref=250e6 divide=24
.param vlock={v0 + (divide*fref - f0)/kvco}
.param vstart={vlock - 10m*sgn(kvco)}
.param late=100p trise=30p
.param tref=2n                        $ first ref edge, set by the control block

* 1 correcting, -1 reversed, 0 with the pump held off
.param pump=1

* SUPPLY AND CONTROLS
Vsup vsup 0 {vdd}
Vmeas vsup vdd 0
Ven en 0 {vdd}
Vrst rst_n 0 {vdd}
Vhold cal_hold 0 0
Vsign kvco_sign 0 {sgn(kvco)}
Vlead lead 0 {late + trise/2}

* REFERENCE
Vref refsrc 0 PULSE(0 {vdd} {tref} {trise} {trise} {0.5/fref - trise} {1/fref})
Rref refsrc ref 100

* BLOCKS
Xbias en ib_feed ib_bufi ib_bufq ib_div1 ib_div2 ib_dummy ib_cp ib_mon vbvar vbcm vref vdd 0 bias_model
Rmon ib_mon 0 10k
Xvreg en vref vclk vdd 0 vreg_model
Xqvco p1i n1i p1q n1q vtune vbvar vdd 0 0 0 0 vdd 0 0 0 0 0 ib_feed vdd 0 qvco_model
+ f0={f0} v0={v0} kvco={kvco}
Xbufi p1i n1i i_p i_n tapip tapin ib_bufi vbcm vdd 0 clkbuf_model
Xbufq p1q n1q q_p q_n tapqp tapqn ib_bufq vbcm vdd 0 clkbuf_model
Xdiv1 tapip tapin d1p d1n ib_div1 vdd 0 div2_cml_model
Xdiv2 d1p d1n d2p d2n ib_div2 vdd 0 div2_cml_model isup=0.5m
Xdummy tapqp tapqn dqp dqn ib_dummy vdd 0 div2_cml_model
Xdiv6 d2p d2n fb rst_n vclk 0 div6_tspc_model
Xpfd ref fb up upb dn dnb vclk 0 pfd_model
Xcp cup cupb cdn cdnb vtune cal_hold vref ib_cp vdd 0 cp_model
Xlf vtune 0 lf_model

* SAMPLER LOADS
Cip i_p 0 150f
Cin i_n 0 150f
Cqp q_p 0 150f
Cqn q_n 0 150f

* PUMP WIRING
* The pump's up input raises vtune. With kvco < 0 that lowers the frequency, so the detector's up
* output, asserted while fb is late, goes to the pump's dn input.
.param wiring={pump*sgn(kvco)}
Bcup cup 0 V = {wiring} > 0 ? v(up) : ({wiring} < 0 ? v(dn) : 0)
Bcupb cupb 0 V = {wiring} > 0 ? v(upb) : ({wiring} < 0 ? v(dnb) : v(vclk))
Bcdn cdn 0 V = {wiring} > 0 ? v(dn) : ({wiring} < 0 ? v(up) : 0)
Bcdnb cdnb 0 V = {wiring} > 0 ? v(dnb) : ({wiring} < 0 ? v(upb) : v(vclk))

.ic v(vtune)={vstart}
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* START PHASE
* The first fb edge is found with the reference held low, then ref is moved to lead it by late.
alterparam tref=1u
reset
tran 3.333p 12n 0 3.333p
let half = v(vclk)[length(v(vclk)) - 1]/2
meas tran first_fb when v(fb)=$&half rise=1
let start = first_fb - v(lead)[0]
alterparam tref=$&start
reset

* LOCK RUN
tran 3.333p 500n 0 3.333p
let vco = v(p1i) - v(n1i)
let ivdd = i(vmeas)
wrdata loop.txt ref fb vco vtune vclk ivdd vdd
let kvco_sign = v(kvco_sign)[0]
print kvco_sign
.endc

.end
