Kisqua closed loop on transistors with 20 mV pp at 10 MHz on vdd: jitter at the lane output
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/qvco.spice
.include $ROOT/spice/kisqua.spice

* PRESETS
* The loop bench's band codes, which put lock near mid-window at each corner. vdd tells the
* corners apart.
.param band_typ=12 band_slow=7 band_fast=18
.param band = {vdd < 1.17 ? band_slow : (vdd > 1.23 ? band_fast : band_typ)}
.param trim = 32
.param kick = 9m
* Lock voltages of this bench's closed loop at each corner (schematic), about 10 mV above the loop
* bench's with the ripple on. C1 starts there, because from anywhere else it settles through R C1 for
* microseconds with a phase error of tens of ps.
.param vt_typ=0.641 vt_slow=0.573 vt_fast=0.652
.param vt0 = {vdd < 1.17 ? vt_slow : (vdd > 1.23 ? vt_fast : vt_typ)}
.param tref = 1
.param trel = 1
.param tedge = 30p

* SUPPLIES
* The ripple, 10 mV amplitude at 10 MHz (20 mV pp), is on vdd from time zero through 10 mohm.
* The reference driver and the loads' logic have their own clean supply.
vvdd vsup 0 sin({vdd} 10m 10meg 0 0 0)
rvdd vsup vdd 10m
vbench vbench 0 {vdd}

* REFERENCE, 250 MHz through a pad-like driver
vrefsrc refsrc 0 pulse(0 {vdd} {tref} {tedge} {tedge} {2n - tedge} 4n)
rrefsrc refsrc refin 50
xrefbuf ref refin vbench 0 sg13g2_buf_4

* CONTROLS
* Static levels through 1 kohm from vdd or vss, as logic on vdd would hold them.
.param b4 = {floor(band / 16)}
.param b3 = {floor(band / 8) - 2 * floor(band / 16)}
.param b2 = {floor(band / 4) - 2 * floor(band / 8)}
.param b1 = {floor(band / 2) - 2 * floor(band / 4)}
.param b0 = {band - 2 * floor(band / 2)}
.param t5 = {floor(trim / 32)}
.param t4 = {floor(trim / 16) - 2 * floor(trim / 32)}
.param t3 = {floor(trim / 8) - 2 * floor(trim / 16)}
.param t2 = {floor(trim / 4) - 2 * floor(trim / 8)}
.param t1 = {floor(trim / 2) - 2 * floor(trim / 4)}
.param t0 = {trim - 2 * floor(trim / 2)}
* a control bit at 1 is held from vdd, at 0 from vss
eb4 b4s 0 vdd 0 {b4}
eb3 b3s 0 vdd 0 {b3}
eb2 b2s 0 vdd 0 {b2}
eb1 b1s 0 vdd 0 {b1}
eb0 b0s 0 vdd 0 {b0}
rb4 b4s band4 1k
rb3 b3s band3 1k
rb2 b2s band2 1k
rb1 b1s band1 1k
rb0 b0s band0 1k
et5 t5s 0 vdd 0 {t5}
et4 t4s 0 vdd 0 {t4}
et3 t3s 0 vdd 0 {t3}
et2 t2s 0 vdd 0 {t2}
et1 t1s 0 vdd 0 {t1}
et0 t0s 0 vdd 0 {t0}
rt5 t5s trim5 1k
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k
ren vdd en 1k
rhold 0 cal_hold 1k
* divider held in reset until trel
vrst rsts 0 pulse(0 1 {trel} {tedge} {tedge} 1 2)
brst rstd 0 v = v(vdd) * v(rsts)
rrst rstd div_rst_n 1k
rmon 0 mon_en 1k
rchop 0 chop 1k
rcal 0 cal 1k
* dac 64, the middle code
rd6 vdd dac6 1k
rd5 0 dac5 1k
rd4 0 dac4 1k
rd3 0 dac3 1k
rd2 0 dac2 1k
rd1 0 dac1 1k
rd0 0 dac0 1k

* MACRO AND LOADS
xdut ref i_p i_n q_p q_n fb band4 band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+ cal_hold div_rst_n en mon_en chop cal dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp_out vdd 0 kisqua
* the lanes' samplers, and one logic gate on each of fb and cmp_out
ci_p i_p 0 150f
ci_n i_n 0 150f
cq_p q_p 0 150f
cq_n q_n 0 150f
xfbload fbl fb vbench 0 sg13g2_inv_1
xcmpload cmpl cmp_out vbench 0 sg13g2_inv_1

* START
* A current across each primary in the operating point, released in the first picosecond, starts the
* ring near its steady amplitude with I leading Q.
ik1i xdut.n1i xdut.p1i pwl(0 {kick} 1p 0)
ik1q xdut.n1q xdut.p1q pwl(0 {kick} 1p 0)
* The detector's flip-flops have three stable states with ref and fb still; both start cleared.
.ic v(xdut.xpfd.xfu.net5)=0 v(xdut.xpfd.xfd.net5)=0 v(xdut.vtune)={vt0} v(xdut.xlf.zero)={vt0}

.options method=trap
.save v(i_p) v(ref) v(fb) v(xdut.vtune) v(vdd) v(vbench) v(xdut.vclk)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FIRST FEEDBACK EDGE AND THE REFERENCE DRIVER'S DELAY
* As in the loop bench, the first reference edge is placed 100 ps ahead of the first fb edge, so the
* loop starts in phase and at its lock voltage.
set t_release = 36e-9
alterparam trel = $t_release
alterparam tref = 44n
reset
tran 3p 45n 0 3p
let clk_rail = mean(v(xdut.vclk))
let fb_mid = clk_rail / 2
let ref_mid = mean(v(vbench)) / 2
let tedge = 30e-12
let t_fb = 0
let t_ref = 0
meas tran t_fb when v(fb)=$&fb_mid rise=1 td=$t_release
meas tran t_ref when v(ref)=$&ref_mid rise=1
if t_fb <= 0 or t_ref <= 0 or t_fb > 44e-9
  echo "ripple: no fb edge before the reference edge, or no ref edge, in the start run"
  quit 1
end
let ref_delay = t_ref - 44e-9 - tedge / 2
let t_start = t_fb - 100e-12 - ref_delay - tedge / 2

* CLOSED LOOP
* The record is the last two ripple periods of 500 ns. With the loop near 2.5 MHz the start's R C1
* tail still moves the phase by several ps at 250 ns, so the first 300 ns are left out. kisqua.ripple
* checks the lock count and fits the time interval error of i_p.
alterparam tref = $&t_start
reset
tran 3p 500n 300n 3p
wrdata ripple.txt v(i_p) v(ref) v(fb) v(xdut.vtune) v(vdd)
.endc
.end
