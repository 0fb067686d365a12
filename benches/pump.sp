Kisqua detector, pump and filter in lock with real edges

.param dt=0 sel=2 vpark=-1 cal=0 trel=1
.param vt0 = {vpark > 0 ? vpark : (sel == 0 ? 0.3 : (sel == 1 ? 0.5 : (sel == 2 ? 0.6 : (sel == 3 ? 0.7 : vdd - 0.3))))}

* Oscillator gain at mid-window in the middle band, from bench tune on the schematic at
* typ_1p20V_27C, slow_1p14V_125C and fast_1p26V_m40C (CI's signoff run of commit d532ef0). vdd tells
* the corners apart.
.param kvco = {vdd < 1.17 ? -193.5e6 : (vdd > 1.23 ? -191.5e6 : -190.6e6)}
.csparam kvco = {kvco}

* SUPPLIES
* vclk as vreg delivers it: the pass device and the rail behind 5 ohm, and vreg's own 83 pF.
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vclksrc vclks 0 1.0
rclk vclks vclk 5
xcdec vclk 0 cap_cmim w=50u l=50u m=22
cw_vclk vclk 0 100f

* BIAS
* ib_cp from a cascoded PMOS mirror, about 2 Mohm at its output
iib vdd ibias 50u
rib vdd ibias 2meg
cib ibias 0 20f
vvref vref 0 0.6

* REFERENCE, through a pad-like driver on its own supply
vrefsrc refsrc 0 pulse(0 {vdd} 1n 30p 30p {2n - 30p} 4n)
rrefsrc refsrc refin 50
xrefbuf ref refin vbench 0 sg13g2_buf_4
cw_ref ref 0 30f

* FEEDBACK
* A copy of div6_tspc's output stage (PMOS 4 um under the 16 um reset cut, NMOS 2 um under a 2 um
* clock device that is on at the rising edge), its gate from a kit inv_1, into the detector, 15 fF
* of route and 10 fF of counter input. fb rises in about 111, 143 and 83 ps (20 to 80 %) at the three
* corners, as div6_tspc does in div_tspc.
vfbsrc fbsrc 0 pulse(0 1.0 {1n + dt} 30p 30p {2n - 30p} 4n)
rfbsrc fbsrc fbin 50
xfbpre fbn fbin vclk 0 sg13g2_inv_1
xfbr fbxp 0 vclk vclk sg13_lv_pmos w=16u l=0.13u ng=1 m=1
xfbp fb fbn fbxp vclk sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xfbc fb vclk fbx 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xfbn fbx fbn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
cw_fbcell fb 0 4f
cw_fb fb 0 25f

* CAL_HOLD, from a kit buffer as the logic drives it
vcalsrc calsrc 0 pwl(0 {cal * vdd} {trel} {cal * vdd} {trel + 30p} 0)
xcalbuf cal_hold calsrc vbench 0 sg13g2_buf_1

* DETECTOR, PUMP AND FILTER, WIRED AS IN THE MACRO
* vq measures the pump's current into vtune.
xpfd ref fb up upb dn dnb vclk 0 pfd
xcp dn dnb up upb cpout cal_hold vref ibias vdd 0 cp
vq cpout vtune 0
xlf vtune 0 lf
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cw_vtune vtune 0 10f
* tank core's load on vtune with the ring running (its own vtune bench)
ctank vtune 0 0.35p

* START
* C1 starts at the set voltage, so over a few cycles vtune holds it. Both flops start cleared.
.ic v(vtune)={vt0} v(xlf.zero)={vt0}
.ic v(xpfd.xfu.net5)=0 v(xpfd.xfd.net5)=0

.options method=trap
.control
set num_threads=1
set points = ( 0 1 2 3 4 )
set icp = 120e-6

* LOCK POINT AT EACH WINDOW POINT
* Each run starts C1 at the point and reads the second and third reference cycles. The second
* run steps by the first run's charge over Icp and the third by the secant through both, which
* lands within a picosecond of zero net charge. The lock point is read from the third run with
* the slope of the first and third.
set dtprev = 0
foreach k $points
  alterparam sel=$k
  let dtn = $dtprev - 10e-12
  set dtv = "$&dtn"
  foreach it 1 2 3
    alterparam dt=$dtv
    reset
    tran 4p 13n 0 10p
    let vck = 0
    let tr = 0
    let tf = 0
    let q = 1
    meas tran vck avg v(vclk) from=4n to=12n > /dev/null
    let thr = v(vdd)[0] / 2
    let thf = vck / 2
    set thr = "$&thr"
    set thf = "$&thf"
    meas tran tr when v(ref)=$thr rise=1 td=4n > /dev/null
    meas tran tf when v(fb)=$thf rise=1 td=3n > /dev/null
    meas tran q integ i(vq) from=4n to=12n > /dev/null
    if vck = 0 or tr = 0 or tf = 0 or q = 1
      echo "pump: a lock-point measure failed at point $k"
      quit 1
    end
    let pe = tf - tr
    let qc = q / 2
    if $it = 1
      set pe1 = "$&pe"
      set q1 = "$&qc"
      let dtn = $dtv + qc / $icp
    end
    if $it = 2
      let dtn = $dtv - qc * (pe - $pe1) / (qc - $q1)
    end
    if $it = 3
      let slope = (qc - $q1) / (pe - $pe1)
      let off = (pe - qc / slope) * 1e12
      let gain = -slope / $icp
      let pek = pe * 1e12
      let qk = qc * 1e15
      set pelock$k = "$&pek"
      set qlock$k = "$&qk"
      let dtl = $dtv + off * 1e-12 - pe
      set dtlock$k = "$&dtl"
      set dtprev = "$&dtl"
    end
    set dtv = "$&dtn"
  end

* overlap of the switches in lock: the sink on while up is high, the source on while dnb is low
  let tur = 0
  let tuf = 0
  let tdf = 0
  let tdr = 0
  meas tran tur when v(up)=$thf rise=1 td=4n > /dev/null
  meas tran tuf when v(up)=$thf fall=1 td=4n > /dev/null
  meas tran tdf when v(dnb)=$thf fall=1 td=4n > /dev/null
  meas tran tdr when v(dnb)=$thf rise=1 td=4n > /dev/null
  if tur = 0 or tuf = 0 or tdf = 0 or tdr = 0
    echo "pump: no switch edges at point $k"
    quit 1
  end
  let ov = (min(tuf, tdr) - max(tur, tdf)) * 1e12

* reference spur from vtune's fundamental over the two cycles
  let ph = 2 * pi * 250e6 * time
  let vc = v(vtune) * cos(ph)
  let vs = v(vtune) * sin(ph)
  let ac = 1e3
  let as = 1e3
  meas tran ac integ vc from=4n to=12n > /dev/null
  meas tran as integ vs from=4n to=12n > /dev/null
  if ac = 1e3 or as = 1e3
    echo "pump: no vtune fundamental at point $k"
    quit 1
  end
  let vm = sqrt(ac^2 + as^2) * 250e6
  let spur = 20 * log10(abs(kvco) * vm / 500e6)
  let vmk = vm * 1e3
  set off$k = "$&off"
  set gain$k = "$&gain"
  set ov$k = "$&ov"
  set spur$k = "$&spur"
  set vm$k = "$&vmk"
end

let offset_ps_0p3 = $off0
let offset_ps_0p5 = $off1
let offset_ps_0p6 = $off2
let offset_ps_0p7 = $off3
let offset_ps_top = $off4
let offset_max_ps = max(max(max(abs($off0), abs($off1)), max(abs($off2), abs($off3))), abs($off4))
print offset_ps_0p3 offset_ps_0p5 offset_ps_0p6 offset_ps_0p7 offset_ps_top offset_max_ps
let gain_0p3 = $gain0
let gain_0p5 = $gain1
let gain_0p7 = $gain3
let gain_top = $gain4
print gain_0p3 gain_0p5 gain_0p7 gain_top
let overlap_ps_0p3 = $ov0
let overlap_ps_0p7 = $ov3
let overlap_ps_top = $ov4
let overlap_ps = max(max(max($ov0, $ov1), max($ov2, $ov3)), $ov4)
print overlap_ps_0p3 overlap_ps_0p7 overlap_ps_top overlap_ps
let ripple_mv_0p3 = $vm0
let ripple_mv_0p5 = $vm1
let ripple_mv_0p7 = $vm3
let ripple_mv_top = $vm4
let spur_dbc = max(max(max($spur0, $spur1), max($spur2, $spur3)), $spur4)
print ripple_mv_0p3 ripple_mv_0p5 ripple_mv_0p7 ripple_mv_top spur_dbc

* DEAD ZONE AT MID-WINDOW
* Net charge at 20, 10 and 5 ps either side of the lock point, and the lock run itself.
alterparam sel=2
foreach j 1 2 3 4 5 6
  if $j = 1
    set step = -20
  end
  if $j = 2
    set step = -10
  end
  if $j = 3
    set step = -5
  end
  if $j = 4
    set step = 5
  end
  if $j = 5
    set step = 10
  end
  if $j = 6
    set step = 20
  end
  let dtn = $dtlock2 + $step * 1e-12
  alterparam dt=$&dtn
  reset
  tran 4p 13n 0 10p
  let tr = 0
  let tf = 0
  let q = 1
  meas tran tr when v(ref)=$thr rise=1 td=4n > /dev/null
  meas tran tf when v(fb)=$thf rise=1 td=3n > /dev/null
  meas tran q integ i(vq) from=4n to=12n > /dev/null
  if tr = 0 or tf = 0 or q = 1
    echo "pump: a dead-zone measure failed at $step ps"
    quit 1
  end
  let pe = (tf - tr) * 1e12 - $off2
  let qc = q / 2 * 1e15
  set pez$j = "$&pe"
  set qz$j = "$&qc"
end

* gain between neighbours
let pes = vector(7)
let qs = vector(7)
let pes[0] = $pez1
let pes[1] = $pez2
let pes[2] = $pez3
let pes[3] = $pelock2 - $off2
let pes[4] = $pez4
let pes[5] = $pez5
let pes[6] = $pez6
let qs[0] = $qz1
let qs[1] = $qz2
let qs[2] = $qz3
let qs[3] = $qlock2
let qs[4] = $qz4
let qs[5] = $qz5
let qs[6] = $qz6
let slopes = -(qs[1,6] - qs[0,5]) / (pes[1,6] - pes[0,5]) / ($icp * 1e3)
let deadzone_gain_min = vecmin(slopes)
let q_m20_fc = qs[0]
let q_m10_fc = qs[1]
let q_m5_fc = qs[2]
let q_p5_fc = qs[4]
let q_p10_fc = qs[5]
let q_p20_fc = qs[6]
print q_m20_fc q_m10_fc q_m5_fc q_p5_fc q_p10_fc q_p20_fc deadzone_gain_min

* PARKING AND RELEASE OF CAL_HOLD
* The parked voltage is the worst of the operating point and five cycles of 1 ns pulses. The
* release starts parked at the lock point with the clocks running, comes as a flop of the logic
* on ref would release it, and is followed for 20 reference cycles.
alterparam dt=$dtlock2
alterparam cal=1
reset
op
let vp = v(vtune)
let po = (v(vtune) - v(vref)) * 1e3
set po = "$&po"
alterparam vpark=$&vp

* Parked through five cycles of 1 ns pulses either way, as in a band search step far from lock
foreach d 1n -1n
  alterparam dt=$d
  reset
  tran 4p 26n 0 10p
  let vpe = 1e3
  meas tran vpe find v(vtune) at=25.8n > /dev/null
  if vpe = 1e3
    echo "pump: no parked vtune with $d pulses"
    quit 1
  end
  let pd = (vpe - v(vref)[0]) * 1e3
  if abs(pd) > abs($po)
    set po = "$&pd"
  end
end
alterparam dt=$dtlock2
alterparam trel=9.15n
reset
tran 4p 88n 0 10p
set qmax = 0
set qsum = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let t0 = 8n + 4n * $c
  let t1 = t0 + 4n
  let qr = 1
  meas tran qr integ i(vq) from=$&t0 to=$&t1 > /dev/null
  if qr = 1
    echo "pump: no charge in cycle $c after release"
    quit 1
  end
  let qr = qr * 1e15
  let sum = $qsum + qr
  set qsum = "$&sum"
  if abs(qr) > abs($qmax)
    set qmax = "$&qr"
  end
end
let park_offset_mv = $po
let release_charge_fc = abs($qmax)
let release_charge_20_fc = $qsum
print park_offset_mv release_charge_fc release_charge_20_fc
.endc
.end
