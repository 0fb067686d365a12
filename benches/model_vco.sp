Kisqua model fit: oscillator gain and vtune capacitance at lock
* kisqua.model writes model.inc (corner header, cells, band and lock voltage) into the run folder.
.include model.inc
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/qvco.spice

* dvt moves vtune from the lock voltage, and slope ramps it from 2 ns.
.param dvt=0 slope=0 trim=32 kick=9m

* SUPPLY
vdd vdd 0 {vdd}

* TUNING VOLTAGE
* Straight from a vss-referenced source, whose current gives the tank core's capacitance on vtune.
vvt vtune 0 pwl(0 {vlock + dvt} 2n {vlock + dvt} 6n {vlock + dvt + 4n * slope})

* CODES
* Logic on vdd drives them through 1 kohm.
vb4 bs4 0 {vdd * (floor(band / 16) - 2 * floor(band / 32))}
vb3 bs3 0 {vdd * (floor(band / 8) - 2 * floor(band / 16))}
vb2 bs2 0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
vb1 bs1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vb0 bs0 0 {vdd * (band - 2 * floor(band / 2))}
rb4 bs4 band4 1k
rb3 bs3 band3 1k
rb2 bs2 band2 1k
rb1 bs1 band1 1k
rb0 bs0 band0 1k
rt5 vdd trim5 1k
rt4 0 trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* OSCILLATOR, BIAS AND REGULATOR
xq p1i n1i p1q n1q vtune vbvar band4 band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+ ib_feed vdd 0 qvco
xbias vdd ib_feed ib_bufi ib_bufq ib_div1 ib_div2 ib_dummy 0 0 vbvar vbcm vref vdd 0 bias
xvreg vdd vref vclk vdd 0 vreg
cw_vclk vclk 0 100f

* BUFFERS AND LANE LOADS
xbufi p1i n1i i_p i_n tapip tapin ib_bufi vbcm vdd 0 clkbuf
xbufq p1q n1q q_p q_n tapqp tapqn ib_bufq vbcm vdd 0 clkbuf
ci_p i_p 0 150f
ci_n i_n 0 150f
cq_p q_p 0 150f
cq_n q_n 0 150f
xcdummyp tapqp 0 cap_cmim w=4.8u l=4.8u m=1
xcdummyn tapqn 0 cap_cmim w=4.8u l=4.8u m=1

* FEEDBACK DIVIDERS
* div6_tspc is held in reset.
rrst 0 rst_n 1k
xdiv1 tapip tapin d3p d3n ib_div1 vdd 0 div2_cml
xdiv2 d3p d3n d15p d15n ib_div2 vdd 0 div2_cml
xdiv6 d15p d15n fb rst_n vclk 0 div6_tspc
cw_tapi_p tapip 0 15f
cw_tapi_n tapin 0 15f
cw_tapq_p tapqp 0 15f
cw_tapq_n tapqn 0 15f
cw_d3p d3p 0 5f
cw_d3n d3n 0 5f
cw_d15p d15p 0 8f
cw_d15n d15n 0 8f
cfb fb 0 25f

* OSCILLATING START
* A current across each primary in the operating point, released in the first picosecond
ik1i n1i p1i pwl(0 {kick} 1p 0)
ik1q n1q p1q pwl(0 {kick} 1p 0)

.options method=trap reltol=1e-3
.save v(p1i) v(n1i) v(vtune) i(vvt)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RUNS
* 1 and 2 sit about 20 mV either side of the lock voltage, the second on a 10 mV/ns ramp for
* the capacitance.
foreach run 1 2
  let dv = -0.02
  let sl = 0
  if $run = 2
    let dv = 0.0025
    let sl = 1e7
  end
  alterparam dvt = $&dv
  alterparam slope = $&sl
  reset
  tran 3.333p 5n 0 3.333p
  let vco = v(p1i) - v(n1i)
  let ivt = i(vvt)
  let vt = v(vtune)
  wrdata model_vco_{$run}.txt vco vt ivt
  destroy all
end
.endc
.end
