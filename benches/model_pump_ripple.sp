Kisqua model fit: the pump's current into vtune at the lock point with 20 mV pp at 10 MHz on vdd
* kisqua.model writes model.inc (corner header, cells, lock voltage, the ripple's amplitude, fb's
* source and the run's length) into the run folder. fb's source is a list of edges, so that a run
* can swing its phase at 10 MHz.
.include model.inc

* SUPPLIES
* vdd carries the bias block and the pump, vclk is clean at the value model_pump uses, and the
* reference has a clean supply of its own.
vvdd vdd 0 sin({vdd} {ripple} 10meg 0 0 0)
vbench vbench 0 {vdd}
vclksrc vclks 0 1.0
rclk vclks vclk 5
xcdec vclk 0 cap_cmim w=50u l=50u m=22
cw_vclk vclk 0 100f

* BIAS
* ib_cp and vref come from the bias block, and its other outputs are sunk into vss.
ren vdd en 1k
xbias en 0 0 0 0 0 ib_dummy ib_cp 0 vbvar vbcm vref vdd 0 bias

* REFERENCE AND FEEDBACK, 250 MHz
* fb comes through a kit buffer on vclk, whose edge is close to div6_tspc's output stage.
vrefsrc refsrc 0 pulse(0 {vdd} 2n 30p 30p 1.97n 4n)
rrefsrc refsrc refin 50
xrefbuf ref refin vbench 0 sg13g2_buf_4
cw_ref ref 0 30f
rfbsrc fbsrc fbin 50
xfbbuf fb fbin vclk 0 sg13g2_buf_2
cw_fb fb 0 15f
cfb fb 0 10f

* DETECTOR AND PUMP, WIRED AS IN THE MACRO
* vtune is held at the lock voltage, and vq carries the pump's current into it.
xpfd ref fb up upb dn dnb vclk 0 pfd
xcp dn dnb up upb cpout 0 vref ib_cp vdd 0 cp
vq cpout vtune 0
vhold vtune 0 {vlock}
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f

* START
* Both flops start cleared.
.ic v(xpfd.xfu.net5)=0 v(xpfd.xfd.net5)=0
.nodeset v(xpfd.xfu.net5)=0 v(xpfd.xfd.net5)=0

.options method=trap
.save v(ref) v(fb) i(vq) v(vdd) v(vclk)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 4p $&tstop 0 4p
let iq = i(vq)
let ref = v(ref)
let fb = v(fb)
let supply = v(vdd)
let rail = v(vclk)
wrdata model_pump_ripple.txt ref fb iq supply rail
.endc
.end
