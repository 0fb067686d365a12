Kisqua loop substitute, settling run: detector, pump, filter, bias and vreg on transistors around the fitted phase-domain oscillator

* kisqua.loop_bench writes settle.inc (corner header, cells, the fitted model card qvco_fit, band,
* the start voltage, the divider chain's delay and the run's length) into the run folder. This run
* gives static_phase_error_ps and the settle_* figures, from a model with fitted blocks.
.include settle.inc
.include $ROOT/model/fb_delay.spice

.param trim = 32
.param tedge = 30p
.param t_release = 6n
.param t_ref = 1
.csparam t_release = {t_release}
.csparam half_edge = {tedge / 2}

* SUPPLIES
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE, 250 MHz through a pad-like driver
vrefsrc refsrc 0 pulse(0 {vdd} {t_ref} {tedge} {tedge} {2n - tedge} 4n)
rrefsrc refsrc refin 50
xrefbuf ref refin vbench 0 sg13g2_buf_4

* CONTROLS
* The codes go straight to the model, which reads them as levels. The rest come through 1 kohm as
* in the loop bench.
.param b4 = {floor(band / 16)}
.param b3 = {floor(band / 8) - 2 * floor(band / 16)}
.param b2 = {floor(band / 4) - 2 * floor(band / 8)}
.param b1 = {floor(band / 2) - 2 * floor(band / 4)}
.param b0 = {band - 2 * floor(band / 2)}
vb4 band4 0 {b4 * vdd}
vb3 band3 0 {b3 * vdd}
vb2 band2 0 {b2 * vdd}
vb1 band1 0 {b1 * vdd}
vb0 band0 0 {b0 * vdd}
vt5 trim5 0 {vdd}
vtlow trimlow 0 0
ven ens 0 {vdd}
ren ens en 1k
vlow lows 0 0
rhold lows cal_hold 1k
vrst rsts 0 pulse(0 {vdd} {t_release} {tedge} {tedge} 1 2)
rrst rsts div_rst_n 1k

* BLOCKS ON TRANSISTORS, WIRED AS IN THE MACRO
* The oscillator's gain is negative, so the detector's up drives the pump's sink and its dn the
* source. The bias outputs of the blocks that the model replaces are left open.
xbias en ib_feed ib_bufi ib_bufq ib_div1 ib_div2 ib_dummy ib_cp ib_mon vbvar vbcm vref vdd 0 bias
xvreg en vref vclk vdd 0 vreg
xpfd ref fb up upb dn dnb vclk 0 pfd
xcp dn dnb up upb vtune cal_hold vref ib_cp vdd 0 cp
xlf vtune 0 lf

* OSCILLATOR AND DIVIDERS
* The fitted phase-domain model, then the chain's delay. Its qerr output has no load.
nqvco vtune band4 band3 band2 band1 band0 trim5 trimlow trimlow trimlow trimlow trimlow
+ div_rst_n fbmodel qerr vclk vdd 0 qvco_fit
xdelay fbmodel fb 0 fb_delay td={t_chain}

* WIRE AND BENCH LOADS, as in the macro and the loop bench
cw_fb fb 0 15f
cw_ref ref 0 30f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cw_vtune vtune 0 10f
cw_vclk vclk 0 100f
cfb fb 0 10f

* START
* vtune and C1 at the start voltage, both flip-flops cleared
.ic v(vtune)={v_start} v(xlf.zero)={v_start}
.ic v(xpfd.xfu.net5)=0 v(xpfd.xfd.net5)=0

.options method=trap
.save v(ref) v(fb) v(nqvco#cycles) v(vtune) v(vclk) i(vvdd) v(vdd)

.control
pre_osdi $ROOT/build/qvco.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames

* FIRST FEEDBACK EDGE AND THE REFERENCE DRIVER'S DELAY
* The model has no noise, so the first fb edge is the same in the closed-loop run. One reference
* edge comes 3 ns after the release, after that edge.
let t_probe = t_release + 3n
alterparam t_ref = $&t_probe
reset
let t_end = t_release + 3.5n
tran 3.333p $&t_end 0 3.333p
let clk_rail = mean(v(vclk))
let fb_mid = clk_rail / 2
let ref_mid = v(vdd)[0] / 2
let t_fb = 0
let t_edge = 0
meas tran t_fb when v(fb)=$&fb_mid rise=1 td=$&t_release
meas tran t_edge when v(ref)=$&ref_mid rise=1
if t_fb <= 0 or t_edge <= 0 or t_fb > t_probe
  echo "loop_settle: no fb edge before the reference edge, or no ref edge"
  quit 1
end
let ref_delay = t_edge - t_probe - half_edge
let t_start = t_fb - 100p - ref_delay - half_edge

* CLOSED LOOP
* The step is held to 10 ps. At 20 ps vtune's samples carried 0.5 mV of step noise, while 10 ps
* gave the static phase error of a 3.3 ps step within 0.3 ps.
alterparam t_ref = $&t_start
reset
tran 3.333p $&t_stop 0 10p
let ref = v(ref)
let fb = v(fb)
let phase = v(nqvco#cycles)
let vtune = v(vtune)
let vclk = v(vclk)
let ivdd = -i(vvdd)
let vdd = v(vdd)
wrdata loop_settle.txt ref fb phase vtune vclk ivdd vdd
.endc
.end
