Kisqua monitor readings in degrees at offsets set by trim codes, against the phases' own crossings
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/qvco.spice

* PRESETS
* The loop bench's band and lock voltage at each corner, so the ring runs near 6 GHz. The trim
* offset is the corner's number of codes for about 6 degrees (qvco_trim: 0.344, 0.212 and 0.471
* degree a code at typical, slow and fast).
.param band_typ=12 band_slow=7 band_fast=18
.param band = {vdd < 1.17 ? band_slow : (vdd > 1.23 ? band_fast : band_typ)}
.param vt_typ=0.629 vt_slow=0.561 vt_fast=0.643
.param vt = {vdd < 1.17 ? vt_slow : (vdd > 1.23 ? vt_fast : vt_typ)}
.param step_typ=17 step_slow=28 step_fast=13
.param step = {vdd < 1.17 ? step_slow : (vdd > 1.23 ? step_fast : step_typ)}
.param trim_a = {32 - step}
.param trim_b = {32 + step}
.param kick=9m tref=4n tedge=30p

* SCHEDULE
* A reading takes 41 reference cycles from its request. The trim code moves to trim_b once the first
* reading has ended, and the second request follows two cycles later, so both requests fall
* between clock edges.
.param tread1=7n
.param tswitch={tread1 + 43*tref}
.param tread2={tswitch + 2*tref}
.param tstop={tread2 + 44*tref}
.csparam tstopc={tstop}

* SUPPLY AND CODES
vdd vdd 0 {vdd}
vvt vts 0 {vt}
rvt vts vtune 1k
xc2 vtune 0 cap_cmim w=14u l=14u m=1
vb4 bs4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vb3 bs3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 bs2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 bs1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 bs0 0 {vdd*(floor(band/1)-2*floor(band/2))}
rb4 bs4 band4 1k
rb3 bs3 band3 1k
rb2 bs2 band2 1k
rb1 bs1 band1 1k
rb0 bs0 band0 1k

* TRIM CODES
* Each bit steps from trim_a's level to trim_b's at tswitch with a 50 ps edge, as from the logic.
.param ta5={floor(trim_a/32)} tb5={floor(trim_b/32)}
.param ta4={floor(trim_a/16)-2*floor(trim_a/32)} tb4={floor(trim_b/16)-2*floor(trim_b/32)}
.param ta3={floor(trim_a/8)-2*floor(trim_a/16)} tb3={floor(trim_b/8)-2*floor(trim_b/16)}
.param ta2={floor(trim_a/4)-2*floor(trim_a/8)} tb2={floor(trim_b/4)-2*floor(trim_b/8)}
.param ta1={floor(trim_a/2)-2*floor(trim_a/4)} tb1={floor(trim_b/2)-2*floor(trim_b/4)}
.param ta0={trim_a-2*floor(trim_a/2)} tb0={trim_b-2*floor(trim_b/2)}
vt5 ts5 0 pwl(0 {ta5*vdd} {tswitch} {ta5*vdd} {tswitch+50p} {tb5*vdd})
vt4 ts4 0 pwl(0 {ta4*vdd} {tswitch} {ta4*vdd} {tswitch+50p} {tb4*vdd})
vt3 ts3 0 pwl(0 {ta3*vdd} {tswitch} {ta3*vdd} {tswitch+50p} {tb3*vdd})
vt2 ts2 0 pwl(0 {ta2*vdd} {tswitch} {ta2*vdd} {tswitch+50p} {tb2*vdd})
vt1 ts1 0 pwl(0 {ta1*vdd} {tswitch} {ta1*vdd} {tswitch+50p} {tb1*vdd})
vt0 ts0 0 pwl(0 {ta0*vdd} {tswitch} {ta0*vdd} {tswitch+50p} {tb0*vdd})
rt5 ts5 trim5 1k
rt4 ts4 trim4 1k
rt3 ts3 trim3 1k
rt2 ts2 trim2 1k
rt1 ts1 trim1 1k
rt0 ts0 trim0 1k

* QVCO, BUFFERS AND TAPS
xq p1i n1i p1q n1q vtune vbvar band4 band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+ ibq vdd 0 qvco
* The pump's current is sunk straight into vss.
xbias vdd ibq ib_bufi ib_bufq ib_div1 ib_div2 ib_dummy 0 ib_mon vbvar vbcm vref vdd 0 bias
xbufi p1i n1i i_p i_n tapip tapin ib_bufi vbcm vdd 0 clkbuf
xbufq p1q n1q q_p q_n tapqp tapqn ib_bufq vbcm vdd 0 clkbuf
xcip i_p 0 cap_cmim w=10u l=10u m=1
xcin i_n 0 cap_cmim w=10u l=10u m=1
xcqp q_p 0 cap_cmim w=10u l=10u m=1
xcqn q_n 0 cap_cmim w=10u l=10u m=1
xdiv1 tapip tapin d3p d3n ib_div1 vdd 0 div2_cml
xdiv2 d3p d3n d15p d15n ib_div2 vdd 0 div2_cml
xcdummyp tapqp 0 cap_cmim w=4.8u l=4.8u m=1
xcdummyn tapqn 0 cap_cmim w=4.8u l=4.8u m=1
cw_tapi_p tapip 0 15f
cw_tapi_n tapin 0 15f
cw_tapq_p tapqp 0 15f
cw_tapq_n tapqn 0 15f
cw_d3p d3p 0 5f
cw_d3n d3n 0 5f
cw_d15p d15p 0 8f
cw_d15n d15n 0 8f

* REFERENCE
vref refsrc 0 pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
rref refsrc refin 100
xrefbuf clk refin vdd 0 sg13g2_buf_4
cw_clk clk 0 30f

* MONITOR
xmon i_p q_p i_n q_n dac6 dac5 dac4 dac3 dac2 dac1 dac0 chop cal mon_en clk ib_mon cmp_out vdd 0 qmon
cw_cmp cmp_out 0 3f

* LOGIC
* The monitor reading of kisqua_ctrl in Icarus. Every code reaches its pin through 100 ohm, as from
* the logic's output cells; the logic's trim outputs are left open, since the bench sets trim.
vrst rsts 0 pwl(0 0 2n 0 2.1n {vdd})
vread reads 0 pwl(0 0 {tread1} 0 {tread1+0.1n} {vdd} {tread1+8n} {vdd} {tread1+8.1n} 0
+ {tread2} 0 {tread2+0.1n} {vdd} {tread2+8n} {vdd} {tread2+8.1n} 0)
* One threshold on the bridges into the logic: a level between two thresholds reads as unknown,
* and Icarus takes 0-X-1 as two rising edges.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
* The logic's outputs follow its clock edge by 200 ps, as from its flops. The XSPICE defaults, 1 ns
* in the bridge and 1 ns in d_cosim, put every code change on the comparator's falling-edge decision.
.model logic d_cosim simulation="ivlng" delay=200p sim_args=["$ROOT/build/rtl/quadrature_logic.vvp"]
ain [clk rsts 0 cmp_out reads] [dclk drst dstart dcmp dread] to_logic
alogic [dclk drst dstart dcmp dread] [dmon dchop dcal dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ dt5 dt4 dt3 dt2 dt1 dt0 ddone drdone] logic
aout [dmon dchop dcal dd6 dd5 dd4 dd3 dd2 dd1 dd0 drdone]
+ [mons chops cals ds6 ds5 ds4 ds3 ds2 ds1 ds0 rdone] from_logic
rmon mons mon_en 100
rchop chops chop 100
rcal cals cal 100
rd6 ds6 dac6 100
rd5 ds5 dac5 100
rd4 ds4 dac4 100
rd3 ds3 dac3 100
rd2 ds2 dac2 100
rd1 ds1 dac1 100
rd0 ds0 dac0 100
cmon mon_en 0 5f
cchop chop 0 5f
ccal cal 0 5f
cd6 dac6 0 5f
cd5 dac5 0 5f
cd4 dac4 0 5f
cd3 dac3 0 5f
cd2 dac2 0 5f
cd1 dac1 0 5f
cd0 dac0 0 5f
crdone rdone 0 5f

* OSCILLATING START
ik1i n1i p1i pwl(0 {kick} 1p 0)
ik1q n1q p1q pwl(0 {kick} 1p 0)

.options method=trap reltol=1e-3
.save v(i_p) v(q_p) v(i_n) v(q_n)

.control
set num_threads=1
* An XSPICE instance makes ngspice cut trtol from 7 to 1, which halves the step below the 3.3 ps
* maximum and doubles the run. xtrtol keeps the transistor benches' own tolerance.
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 3.3p $&tstopc 0 3.3p
rusage totcputime
echo "readings_requested = 2"
wrdata monitor.txt v(i_p) v(i_n) v(q_p) v(q_n)
.endc
.end
