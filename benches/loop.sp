Kisqua closed loop on transistors, started near lock

.include $ROOT/spice/transformer.spice
.include $ROOT/spice/qvco.spice
.include $ROOT/spice/kisqua.spice

* PRESETS
* Band codes per corner, picked so that lock falls near mid-window in this bench's pre-runs. The
* macro's own loads put the ring about 20 MHz below the tune bench. vdd tells the corners apart.
.param band_typ=12 band_slow=7 band_fast=18
.param band = {vdd < 1.17 ? band_slow : (vdd > 1.23 ? band_fast : band_typ)}
.param trim = 32
* Lock voltages found by this bench's pre-runs at each corner (schematic); the pre-runs bracket the
* corner's value and refine the lock voltage wherever it falls outside.
.param vt_typ=0.629 vt_slow=0.561 vt_fast=0.643
.param vt_guess = {vdd < 1.17 ? vt_slow : (vdd > 1.23 ? vt_fast : vt_typ)}
.param vt0 = 0.6
.csparam vt_guess = {vt_guess}
.param tref = 1
.param trel = 1
.param tedge = 30p
.param kick = 9m
.param r_keep = 1e15

* SUPPLIES
* The bench's drivers have their own supply, so vvdd carries the macro's current alone.
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE, 250 MHz through a pad-like driver
vrefsrc refsrc 0 pulse(0 {vdd} {tref} {tedge} {tedge} {2n - tedge} 4n)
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
* divider held in reset until trel
vrst rsts 0 pulse(0 {vdd} {trel} {tedge} {tedge} 1 2)
rrst rsts div_rst_n 1k

* LOCK-VOLTAGE HOLD
* In the lock-voltage runs a stiff source holds vtune, so vtune's own settling after the ring starts
* stays out of the frequency reading. It is open (1e15 ohm) in every other run.
vkeep keeps 0 {vt0}
rkeep keeps xdut.vtune {r_keep}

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
* A node .ic across a coil would force V/R through it, so each primary instead carries a current
* in the operating point that is released in the first picosecond; the ring starts near its
* steady amplitude with I leading Q. vtune starts at vt0, and C1 follows it through the resistor.
ik1i xdut.n1i xdut.p1i pwl(0 {kick} 1p 0)
ik1q xdut.n1q xdut.p1q pwl(0 {kick} 1p 0)

.ic v(xdut.vtune)={vt0} v(xdut.xlf.zero)={vt0}

* The detector's flip-flops have three stable states with ref and fb still, and the operating point
* may pick one with a pump output on. Both start cleared, as after a reset edge.
.ic v(xdut.xpfd.xfu.net5)=0 v(xdut.xpfd.xfd.net5)=0

.options method=trap
.save v(ref) v(fb) v(xdut.p1i) v(xdut.n1i) v(xdut.vtune) v(xdut.vclk) i(vvdd) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LOCK VOLTAGE
* Reference still, divider in reset and vtune held, so the pump is idle. Each run reads the frequency
* over 54 cycles once the ring has settled. The first two runs sit 20 mV either side of the corner's
* preset and give the lock voltage by interpolation. Where it falls outside their bracket, a run at the
* new estimate replaces the farther point, up to twice, until the estimate lies within 1 mV of the
* bracket.
* Vectors made before a tran stay with its plot, so what the runs share is kept in variables.
let guess = vt_guess
set v_a = 0
set v_b = 0
set f_a = 0
set f_b = 0
set v_lock = 0
set outside = 1
set drift_worst = 0
set runs = 0
foreach run 0 1 2 3
  if $run = 0
    let vn = guess - 0.02
    set v_now = "$&vn"
  end
  if $run = 1
    let vn = guess + 0.02
    set v_now = "$&vn"
  end
  if $run > 1
    let out_now = $outside
    if out_now < 1m
      continue
    end
    set v_now = $v_lock
  end
  alterparam vt0 = $v_now
  alterparam r_keep = 10
  reset
  tran 3.333p 20n 0 3.333p
  let vco = v(xdut.p1i) - v(xdut.n1i)
  let span = 0
  let vt_end = 0
  meas tran span trig vco val=0 rise=60 targ vco val=0 rise=114
  meas tran vt_end avg v(xdut.vtune) from=19.83n to=20n
  if span <= 0 or vt_end <= 0
    echo "loop: no frequency or vtune reading in a lock-voltage run"
    quit 1
  end
  let f_now = 54 / span
  if f_now < 1e9
    echo "loop: the oscillator does not run"
    quit 1
  end
  let drift = abs(vt_end - $v_now)
  if drift > $drift_worst
    set drift_worst = "$&drift"
  end
  set runs = "$run"
  if $run = 0
    set v_a = $v_now
    set f_a = "$&f_now"
  end
  if $run > 0
    * the new point replaces the farther of the two, so the pair closes on the lock voltage
    if $run > 1
      let d_a = abs($v_a - $v_now)
      let d_b = abs($v_b - $v_now)
      if d_a > d_b
        set v_a = $v_b
        set f_a = $f_b
      end
    end
    set v_b = $v_now
    set f_b = "$&f_now"
    let kv = ($f_b - $f_a) / ($v_b - $v_a)
    let vl = $v_a + (24 * 250e6 - $f_a) / kv
    let lo = $v_a
    let hi = $v_b
    if lo > hi
      let lo = $v_b
      let hi = $v_a
    end
    let out_now = 0
    if vl < lo
      let out_now = lo - vl
    end
    if vl > hi
      let out_now = vl - hi
    end
    set kvco_hz = "$&kv"
    set v_lock = "$&vl"
    set outside = "$&out_now"
  end
end
let supply_now = v(vdd)[0]
set supply = "$&supply_now"
let kvco_sign = $kvco_hz / abs($kvco_hz)
let v_lock = $v_lock
let v_start = v_lock - 0.01 * kvco_sign
let drift_mv = $drift_worst * 1e3
let outside_mv = $outside * 1e3
let lock_runs = $runs + 1
echo "kvco_sign = $&kvco_sign"
echo "vtune_lock_v = $&v_lock"
echo "prerun_vtune_drift_mv = $&drift_mv"
echo "lock_voltage_outside_mv = $&outside_mv"
echo "lock_voltage_runs = $&lock_runs"
if drift_mv > 1
  echo "loop: vtune moved in a lock-voltage run, so the pump was not idle"
  quit 1
end
if outside_mv > 1
  echo "loop: the lock voltage is still outside the bracket of the last two runs"
  quit 1
end
if v_lock < 0.3 or v_lock > $supply - 0.3
  echo "loop: the preset band puts lock outside the tuning window"
  quit 1
end

* FIRST FEEDBACK EDGE AND THE REFERENCE DRIVER'S DELAY
* The ring runs for 36 ns before the divider is released, so vtune has recovered from the ring's
* start before the first reference edge. One reference edge comes at 44 ns, after the first fb edge.
set t_release = 36e-9
alterparam vt0 = $&v_start
alterparam r_keep = 1e15
alterparam trel = $t_release
alterparam tref = 44n
reset
tran 3.333p 45n 0 3.333p
let clk_rail = mean(v(xdut.vclk))
let fb_mid = clk_rail / 2
let ref_mid = $supply / 2
let tedge = 30e-12
let t_fb = 0
let t_ref = 0
meas tran t_fb when v(fb)=$&fb_mid rise=1 td=$t_release
meas tran t_ref when v(ref)=$&ref_mid rise=1
if t_fb <= 0 or t_ref <= 0 or t_fb > 44e-9
  echo "loop: no fb edge before the reference edge, or no ref edge, in the start run"
  quit 1
end
let ref_delay = t_ref - 44e-9 - tedge / 2
let t_start = t_fb - 100e-12 - ref_delay - tedge / 2
let first_fb_ns = t_fb * 1e9
echo "first_fb_ns = $&first_fb_ns"

* CLOSED LOOP
* The phase error is inside 2 ps of its final value by 230 ns at every corner, so 320 ns leaves the
* lock rule's last 20 reference cycles on the settled tail.
alterparam tref = $&t_start
reset
tran 3.333p 320n 0 3.333p
let ref = v(ref)
let fb = v(fb)
let vco = v(xdut.p1i) - v(xdut.n1i)
let vtune = v(xdut.vtune)
let vclk = v(xdut.vclk)
let ivdd = -i(vvdd)
let vdd = v(vdd)
wrdata loop.txt ref fb vco vtune vclk ivdd vdd
.endc
.end
