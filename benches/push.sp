Kisqua QVCO pushing: supply stepped each way from the corner's value, with the bias block live and held
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/qvco.spice

* vsup is the supply of the QVCO, its loads and the control levels. vbsup is the bias block's
* own supply: equal to vsup when the bias is live, held at the corner's vdd otherwise.
.param vsup={vdd} vbsup={vdd} band=16 kick=9m

* SUPPLIES
vdd vdd 0 {vsup}
vmeas vdd vddq 0
vbias vddb 0 {vbsup}

* TUNING VOLTAGE
* Mid-window at the corner's vdd, from a vss-referenced level through the pump's held output,
* with the loop filter on vtune. It does not move with the step.
vvt vts 0 {vdd/2}
rvt vts vtune 100k
xlf vtune 0 lf

* CODES
* Band and trim bits come from logic on vdd, so their levels move with the step.
vb4 bs4 0 {vsup*(floor(band/16)-2*floor(band/32))}
vb3 bs3 0 {vsup*(floor(band/8)-2*floor(band/16))}
vb2 bs2 0 {vsup*(floor(band/4)-2*floor(band/8))}
vb1 bs1 0 {vsup*(floor(band/2)-2*floor(band/4))}
vb0 bs0 0 {vsup*(floor(band/1)-2*floor(band/2))}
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

* QVCO
xq p1i n1i p1q n1q vtune vbvar band4 band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+ ibq vddq 0 qvco

* BIAS
* The currents of the second divider, the pump and the monitor are sunk straight into vss.
xbias vddb ibf ib_bufi ib_bufq ib_div1 0 ib_dummy 0 0 vbvar vbcm vref vddb 0 bias
vfeed ibf ibq 0

* CLOCK BUFFERS
* 150 fF on each phase, and each buffer's tap loaded by its divider
xbufi p1i n1i i_p i_n tapip tapin ib_bufi vbcm vdd 0 clkbuf
xbufq p1q n1q q_p q_n tapqp tapqn ib_bufq vbcm vdd 0 clkbuf
xcip i_p 0 cap_cmim w=10u l=10u m=1
xcin i_n 0 cap_cmim w=10u l=10u m=1
xcqp q_p 0 cap_cmim w=10u l=10u m=1
xcqn q_n 0 cap_cmim w=10u l=10u m=1
xdivi tapip tapin divip divin ib_div1 vdd 0 div2_cml
xdivq tapqp tapqn divqp divqn ib_dummy vdd 0 div2_cml

* OSCILLATING START
* A current across each primary in the operating point, released in the first picosecond
ik1i n1i p1i pwl(0 {kick} 1p 0)
ik1q n1q p1q pwl(0 {kick} 1p 0)

.options method=trap reltol=1e-3
.save v(vdd) v(p1i) v(n1i) v(vbvar) v(vbcm) v(vtune) v(xq.ct1i) i(vmeas) i(vfeed)

.control
set num_threads=1
op
let vnom = v(vdd)
set vnom = "$&vnom"
destroy all

* RUNS
* 1 nominal, 2 and 3 the step down and up with the bias live, 4 and 5 with the bias held.
* Each frequency counts 20 periods after 3 ns, once the amplitude has settled. It is kept in
* kHz above 5 GHz, because a control variable holds only six digits.
foreach k 1 2 3 4 5
  let dq = 0
  let db = 0
  if $k = 2 or $k = 4
    let dq = -0.03
  end
  if $k = 3 or $k = 5
    let dq = 0.03
  end
  if $k = 2 or $k = 3
    let db = dq
  end
  let vq = $vnom + dq
  let vb = $vnom + db
  alterparam vsup = $&vq
  alterparam vbsup = $&vb
  reset
  tran 3.3p 7.5n
  let vd = v(p1i) - v(n1i)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=3n > /dev/null
  meas tran tb when vd=0 rise=21 td=3n > /dev/null
  meas tran vhi max vd from=3n to=7.5n > /dev/null
  meas tran vlo min vd from=3n to=7.5n > /dev/null
  meas tran idd avg i(vmeas) from=3n to=7.5n > /dev/null
  meas tran ifeed avg i(vfeed) from=3n to=7.5n > /dev/null
  meas tran vbv avg v(vbvar) from=3n to=7.5n > /dev/null
  meas tran vtap avg v(xq.ct1i) from=3n to=7.5n > /dev/null
  if ta < 0 or tb < 0
    echo "no oscillation in run $k"
    quit 1
  end
  let fkhz = 20/(tb - ta)/1e3 - 5e6
  let amp = (vhi - vlo)/2
  set f$k = "$&fkhz"
  set amp$k = "$&amp"
  set idd$k = "$&idd"
  set ifeed$k = "$&ifeed"
  set vbvar$k = "$&vbv"
  set vtap$k = "$&vtap"
  destroy all
end

* FIGURES
let freq_ghz = 5 + $f1/1e6
let amp_diff_v = $amp1
let qvco_ma = $idd1*1e3
let feed_ua = $ifeed1*1e6
let tap_v = $vtap1
let push_live = ($f3 - $f2)/0.06/1e3
let push_held = ($f5 - $f4)/0.06/1e3
let pushing_mhz_per_v = abs(push_live)
let pushing_signed_mhz_per_v = push_live
let pushing_bias_held_mhz_per_v = push_held
let pushing_from_bias_mhz_per_v = push_live - push_held
let amp_line_mv_per_v = ($amp3 - $amp2)/0.06*1e3
let feed_line_pct_per_v = 100*($ifeed3 - $ifeed2)/0.06/$ifeed1
let vbvar_line_mv_per_v = ($vbvar3 - $vbvar2)/0.06*1e3
let tap_line_mv_per_v = ($vtap3 - $vtap2)/0.06*1e3
print freq_ghz amp_diff_v qvco_ma feed_ua tap_v
print pushing_mhz_per_v pushing_signed_mhz_per_v pushing_bias_held_mhz_per_v pushing_from_bias_mhz_per_v
print amp_line_mv_per_v feed_line_pct_per_v vbvar_line_mv_per_v tap_line_mv_per_v
.endc
.end
