Kisqua model fit: the open clock chain with 20 mV pp at 10 MHz on vdd, vtune held at lock
* kisqua.model writes model.inc (corner header, cells, band, lock voltage and the run's length)
* into the run folder.
.include model.inc
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/qvco.spice

.param trim=32 kick=9m

* SUPPLY
* The ripple is on vdd from time zero, as in the ripple bench, and on everything on this deck.
vvdd vdd 0 sin({vdd} 10m 10meg 0 0 0)

* TUNING VOLTAGE
vvt vtune 0 {vlock}

* CODES
* Logic on vdd holds a bit at 1 from vdd, at 0 from vss, through 1 kohm.
eb4 bs4 0 vdd 0 {floor(band / 16) - 2 * floor(band / 32)}
eb3 bs3 0 vdd 0 {floor(band / 8) - 2 * floor(band / 16)}
eb2 bs2 0 vdd 0 {floor(band / 4) - 2 * floor(band / 8)}
eb1 bs1 0 vdd 0 {floor(band / 2) - 2 * floor(band / 4)}
eb0 bs0 0 vdd 0 {band - 2 * floor(band / 2)}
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
ren vdd en 1k
rrst vdd rst_n 1k

* OSCILLATOR, BIAS AND REGULATOR
* ib_cp and ib_mon are sunk into vss, and the pump's deck carries the pump's share.
xq p1i n1i p1q n1q vtune vbvar band4 band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+ ib_feed vdd 0 qvco
xbias en ib_feed ib_bufi ib_bufq ib_div1 ib_div2 ib_dummy 0 0 vbvar vbcm vref vdd 0 bias
xvreg en vref vclk vdd 0 vreg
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

* FEEDBACK DIVIDERS, COUNTING
* fb carries the detector's input and one logic gate, as in the macro and the ripple bench.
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
.save v(p1i) v(n1i) v(i_p) v(tapip) v(tapin) v(d15p) v(d15n) v(vdd) v(fb) v(vclk)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 3.333p $&tstop $&tstart 3.333p
let vco = v(p1i) - v(n1i)
let tap = v(tapip) - v(tapin)
let d15 = v(d15p) - v(d15n)
let ip = v(i_p)
let supply = v(vdd)
let fb = v(fb)
let clk = v(vclk)
wrdata model_ripple.txt vco ip tap d15 supply fb clk
.endc
.end
