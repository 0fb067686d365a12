Kisqua loop substitute on transistors: the oscillator and divider fit, then ten reference cycles from lock

* kisqua.loop_bench writes cycles.inc (corner header, cells, band, the hold levels and times, the
* divider release, the first reference edge and the stage) into the run folder. The fit stage gives
* the fit_* figures, the ten-cycle stage power_mw and the cycles_* figures (schematic); locked needs
* this stage and the settling run (benches/loop_settle.sp).
.include cycles.inc
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/qvco.spice
.include $ROOT/spice/kisqua.spice

.param trim = 32
.param tedge = 30p
.param kick = 9m

* SUPPLIES
* The bench's drivers have their own supply, so vvdd carries the macro's current alone.
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE, 250 MHz through a pad-like driver
vrefsrc refsrc 0 pulse(0 {vdd} {t_ref} {tedge} {tedge} {2n - tedge} 4n)
rrefsrc refsrc refin 50
xrefbuf ref refin vbench 0 sg13g2_buf_4

* CONTROLS
* Static levels through 1 kohm, as from the logic's output drivers.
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
vb4 b4s 0 {b4 * vdd}
vb3 b3s 0 {b3 * vdd}
vb2 b2s 0 {b2 * vdd}
vb1 b1s 0 {b1 * vdd}
vb0 b0s 0 {b0 * vdd}
rb4 b4s band4 1k
rb3 b3s band3 1k
rb2 b2s band2 1k
rb1 b1s band1 1k
rb0 b0s band0 1k
vt5 t5s 0 {t5 * vdd}
vt4 t4s 0 {t4 * vdd}
vt3 t3s 0 {t3 * vdd}
vt2 t2s 0 {t2 * vdd}
vt1 t1s 0 {t1 * vdd}
vt0 t0s 0 {t0 * vdd}
rt5 t5s trim5 1k
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k
ven ens 0 {vdd}
ren ens en 1k
vlow lows 0 0
rhold lows cal_hold 1k
rmon lows mon_en 1k
rchop lows chop 1k
rcal lows cal 1k
rd6 lows dac6 1k
rd5 lows dac5 1k
rd4 lows dac4 1k
rd3 lows dac3 1k
rd2 lows dac2 1k
rd1 lows dac1 1k
rd0 lows dac0 1k
* divider held in reset until t_release
vrst rsts 0 pulse(0 {vdd} {t_release} {tedge} {tedge} 1 2)
rrst rsts div_rst_n 1k

* VTUNE HOLD
* A source holds vtune's mean through 1 kohm while the ring starts, so the varactors' rectification
* stays off C1. C2 is some 30 ohm at 6 GHz, so vtune carries its closed-loop ripple under the hold
* as well, and its mean does not move when the hold lets go. The hold sits at v_first, moves to
* v_second at t_second and lets go at t_open. The fit stage never lets go.
vkeep keeps 0 pwl(0 {v_first} {t_second} {v_first} {t_second + 0.2n} {v_second})
vopen opens 0 pwl(0 1 {t_open} 1 {t_open + 0.1n} 0)
shold keeps xdut.vtune opens 0 bench_hold
.model bench_hold sw(vt=0.5 vh=0.1 ron=1k roff=1e12)

* MACRO AND LOADS
xdut ref i_p i_n q_p q_n fb band4 band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+ cal_hold div_rst_n en mon_en chop cal dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp_out vdd 0 kisqua
* samplers of the four lanes, and the logic's counter on fb
ci_p i_p 0 150f
ci_n i_n 0 150f
cq_p q_p 0 150f
cq_n q_n 0 150f
cfb fb 0 10f
ccmp cmp_out 0 10f

* START
* As in the loop bench: the primaries carry a current in the operating point that is released in
* the first picosecond, and both detector flip-flops start cleared. C1 starts at the hold level.
ik1i xdut.n1i xdut.p1i pwl(0 {kick} 1p 0)
ik1q xdut.n1q xdut.p1q pwl(0 {kick} 1p 0)
.ic v(xdut.vtune)={v_first} v(xdut.xlf.zero)={v_first}
.ic v(xdut.xpfd.xfu.net5)=0 v(xdut.xpfd.xfd.net5)=0

.options method=trap
.save v(ref) v(fb) v(xdut.p1i) v(xdut.n1i) v(xdut.vtune) v(xdut.vclk) i(vvdd) v(vdd)
.save v(xdut.tapip) v(xdut.tapin) v(xdut.d3p) v(xdut.d3n) v(xdut.d15p) v(xdut.d15n) v(div_rst_n)
.save @r.xdut.xlf.xc1.r1[i] @r.xdut.xlf.xc2.r1[i]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 3.333p $&t_stop 0 3.333p
let vco = v(xdut.p1i) - v(xdut.n1i)
let vtune = v(xdut.vtune)
let vclk = v(xdut.vclk)
let ivdd = -i(vvdd)
let vdd = v(vdd)
let fb = v(fb)
if stage = 0
  * the fit stage keeps the divider chain for its delay
  let tap = v(xdut.tapip) - v(xdut.tapin)
  let d3 = v(xdut.d3p) - v(xdut.d3n)
  let d15 = v(xdut.d15p) - v(xdut.d15n)
  let rst = v(div_rst_n)
  let ref = v(ref)
  wrdata loop_fit.txt vco tap d3 d15 fb rst ref vtune vclk ivdd vdd
else
  * each capacitor's current is read at its 55 mohm series resistor in the kit's MIM model
  let ref = v(ref)
  let ic1 = @r.xdut.xlf.xc1.r1[i]
  let ic2 = @r.xdut.xlf.xc2.r1[i]
  wrdata loop_cycles.txt ref fb vco vtune ic1 ic2 vclk ivdd vdd
end
.endc
.end
