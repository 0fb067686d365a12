Kisqua tank core, buffers and qmon with the logic's trim search, quadrature from the phases' crossings
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/qvco.spice

* PRESETS
* The loop bench's band and lock voltage at each corner, so the ring runs near 6 GHz.
.param band_typ=12 band_slow=7 band_fast=18
.param band = {vdd < 1.17 ? band_slow : (vdd > 1.23 ? band_fast : band_typ)}
.param vt_typ=0.629 vt_slow=0.561 vt_fast=0.643
.param vt = {vdd < 1.17 ? vt_slow : (vdd > 1.23 ? vt_fast : vt_typ)}
.param kick=9m tref=4n tedge=30p

* SCHEDULE
* The logic takes a monitor reading first (41 reference cycles), whose centre code the search's
* decisions use, and then the search (20 cycles). Both requests fall between clock edges. The run
* stops 6 ns after the search's end, so the final code's phases settle for 4 ns before a 2 ns window.
.param tread=7n
.param tsearch={tread + 43*tref}
.param tstop={tsearch + 22*tref + 6n}
.csparam vddc={vdd}
.csparam treadc={tread} tsearchc={tsearch} tstopc={tstop}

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
* The monitor reading and trim search of kisqua_ctrl in Icarus. The bridges stand for the logic's
* output cells, so every code reaches its pin through 100 ohm (1 kohm on trim, as in the other QVCO
* benches).
vrst rsts 0 pwl(0 0 2n 0 2.1n {vdd})
vread reads 0 pwl(0 0 {tread} 0 {tread+0.1n} {vdd} {tread+8n} {vdd} {tread+8.1n} 0)
vstart starts 0 pwl(0 0 {tsearch} 0 {tsearch+0.1n} {vdd} {tsearch+8n} {vdd} {tsearch+8.1n} 0)
* One threshold on the bridges into the logic: a level between two thresholds reads as unknown,
* and Icarus takes 0-X-1 as two rising edges, which ran the searches at twice the clock.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
* The logic's outputs follow its clock edge by 200 ps, as from its flops. The XSPICE defaults, 1 ns
* in the bridge and 1 ns in d_cosim, put every code change on the comparator's falling-edge decision.
.model logic d_cosim simulation="ivlng" delay=200p sim_args=["$ROOT/build/rtl/quadrature_logic.vvp"]
ain [clk rsts starts cmp_out reads] [dclk drst dstart dcmp dread] to_logic
alogic [dclk drst dstart dcmp dread] [dmon dchop dcal dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ dt5 dt4 dt3 dt2 dt1 dt0 ddone drdone] logic
aout [dmon dchop dcal dd6 dd5 dd4 dd3 dd2 dd1 dd0 dt5 dt4 dt3 dt2 dt1 dt0 ddone]
+ [mons chops cals ds6 ds5 ds4 ds3 ds2 ds1 ds0 ts5 ts4 ts3 ts2 ts1 ts0 done] from_logic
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
rt5 ts5 trim5 1k
rt4 ts4 trim4 1k
rt3 ts3 trim3 1k
rt2 ts2 trim2 1k
rt1 ts1 trim1 1k
rt0 ts0 trim0 1k

* OSCILLATING START
* The kick starts the ring near its amplitude, as in tune.
ik1i n1i p1i pwl(0 {kick} 1p 0)
ik1q n1q p1q pwl(0 {kick} 1p 0)

.options method=trap reltol=1e-3
.save v(i_p) v(q_p) v(i_n) v(q_n) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done)

.control
set num_threads=1
* An XSPICE instance makes ngspice cut trtol from 7 to 1, which halves the step below the 3.3 ps
* maximum and doubles the run. xtrtol keeps the transistor benches' own tolerance.
set xtrtol=7
let half = vddc/2
tran 3.3p $&tstopc 0 3.3p
rusage totcputime

* SEARCH
* A search that has not ended 6 ns before the run's end prints no figure.
let tdone = 0
meas tran tdone when v(done)=$&half rise=1
if tdone <= 0 or tdone > tstopc - 6n
  echo "no trim_done 6 ns before the end of the run"
  quit 1
end

* QUADRATURE FROM THE CROSSINGS
* Mean of the I-to-Q error of the p and the n phases over ten cycles, positive when Q lags. The
* untrimmed window ends at the search's request, at trim 32, and the trimmed one at the run's end.
let ends = vector(2)
let ends[0] = tsearchc
let ends[1] = tstopc
let qerr = vector(2)
let i = 0
while i < 2
  let ta = ends[i] - 2n
  meas tran ti0 when v(i_p)=$&half rise=1 td=$&ta > /dev/null
  meas tran ti10 when v(i_p)=$&half rise=11 td=$&ta > /dev/null
  let period = (ti10 - ti0)/10
  let total = 0
  let k = 1
  while k <= 10
    meas tran tip when v(i_p)=$&half rise=$&k td=$&ta > /dev/null
    meas tran tqp when v(q_p)=$&half rise=1 td=$&tip > /dev/null
    meas tran tin when v(i_n)=$&half rise=$&k td=$&ta > /dev/null
    meas tran tqn when v(q_n)=$&half rise=1 td=$&tin > /dev/null
    let total = total + ((tqp - tip) + (tqn - tin))/2/period*360 - 90
    let k = k + 1
  end
  let qerr[i] = total/10
  let i = i + 1
end

* FIGURES
let raw = qerr[0]
let trimmed = qerr[1]
let raw_abs = abs(raw)
let trimmed_abs = abs(trimmed)
let code = 0
let weight = 32
foreach b 5 4 3 2 1 0
  let tb = v(trim{$b})
  if tb[length(tb)-1] > half
    let code = code + weight
  end
  let weight = weight/2
end
let search_ns = (tdone - tsearchc)*1e9
let calibration_ns = (tdone - treadc)*1e9
echo "qerr_raw_signed_deg = $&raw"
echo "qerr_trim_signed_deg = $&trimmed"
echo "qerr_raw_deg = $&raw_abs"
echo "qerr_trim_deg = $&trimmed_abs"
echo "trim_code = $&code"
echo "search_ns = $&search_ns"
echo "calibration_ns = $&calibration_ns"
.endc
.end
