Kisqua vreg: 10 MHz rejection, regulation, loop gain and start-up with div6_tspc and pfd on vclk

.param vref_dc=0.6 tref=3.7n rhand=4.26k
.csparam tref={tref}
* 1 Gohm from every node to ground gives the counter's dynamic nodes a DC path, so the operating
* points converge. It adds about 1 nA on vclk.
.options method=trap rshunt=1e9

* SUPPLIES, REFERENCE AND ENABLE
* Only vddr carries the ripple, so its current is the regulator's and its load's. vddo feeds the
* drivers and the pump gates. en is a logic level on the regulator's own supply, ripple included.
vddr vddr 0 dc {vdd} ac 1 sin({vdd} 0.01 10e6 100n 0 0)
vddo vddo 0 {vdd}
vref vref 0 dc {vref_dc} ac 0
venctl enctl 0 dc 1 pulse(1 1 0 100p 100p 1 2)
ben en 0 v=v(vddr)*v(enctl)

xreg en vref vclk vddr 0 vreg
vsense vclk vclkl 0

* DIVIDE-BY-6 ON VCLK
* 1.5 GHz from the second div2_cml, 0.35 V pp per side below vdd, through its 1 kohm load
vcp cp 0 sin({vdd-0.175} 0.175 1.5e9 0 0 0)
vcn cn 0 sin({vdd-0.175} 0.175 1.5e9 0 0 180)
rcp cp inp 1k
rcn cn inn 1k
cwp inp 0 8f
cwn inn 0 8f
* The counter is held in reset for the operating point, where a free counter has many solutions,
* and is released at 1 ns.
vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
xdiv inp inn fb rst_n vclkl 0 div6_tspc
cwfb fb 0 30f

* PHASE DETECTOR ON VCLK
* ref rises within a ns of fb, so up and dn pulses stay short as in lock. pfd_fb_lag_ps gives the offset.
vrf rs 0 pulse(0 {vdd} {tref} 30p 30p 1.97n 4n)
rrf rs ref 100
xpfd ref fb up upb dn dnb vclkl 0 pfd

* the pump's first gate on each input, 1 um NMOS and 1.5 um PMOS on vdd
.subckt pumpgate a vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
.ends
xg1 up vddo 0 pumpgate
xg2 upb vddo 0 pumpgate
xg3 dn vddo 0 pumpgate
xg4 dnb vddo 0 pumpgate

* DC LOAD
* bld draws what the running stages draw beyond their static current (0.235 mA at 1 V), so the
* operating point sees the running load. It is a conductance scaled by v(hand), which steps it for
* load regulation and hands it over to the running stages in the first ns of the ripple run.
vhand hand 0 dc 1 pwl(0 1 1n 0)
bld vclk 0 i=v(vclk)*v(hand)/{rhand}

.control
set failed = 0
set tref = "$&tref"

* RIPPLE WITH THE CLOCK LOAD RUNNING
* This run comes first, because its operating point converges only from a fresh load of the circuit.
* 20 mV pp at 10 MHz starts at 100 ns, and the rejection is read over three ripple periods from
* 200 ns. Three periods hold whole cycles of 250 MHz and 1.5 GHz, so the load's own current drops out.
tran 6.25p 500n 0 6.25p

let tfbedge = -1
let trefedge = -1
meas tran tfbedge when v(fb)=0.5 rise=1 from=200n
meas tran trefedge when v(ref)=0.6 rise=1 from=200n
set ran = 0
if tfbedge < 0 or trefedge < 0
  echo "vreg_char: fb or ref has no edge after 200 ns"
  set failed = 1
else
  set ran = 1
  let lag = tfbedge - trefedge
  if lag > 2e-9
    let lag = lag - 4e-9
  end
  let pfd_fb_lag_ps = 1e12*lag
  echo "pfd_fb_lag_ps = $&pfd_fb_lag_ps"
end

* The ripple figures are computed only when meas found both edges. A run that fails still leaves
* ngspice errors in the log, and signoff counts those as a failure.
if $ran = 1
  linearize v(vclk) v(vddr) vddr#branch vsense#branch
  let first = 32000
  let last = 79999
  let tw = time[first,last]
  let c = cos(2*pi*10e6*tw)
  let s = sin(2*pi*10e6*tw)
  let x = v(vclk)[first,last]
  let y = v(vddr)[first,last]
  let dt = tw - mean(tw)

* Fit an offset, a ramp and the 10 MHz pair together, so the loop's slow drift after the load
* hand-over does not leak into the ripple amplitude.
  let c2 = c - mean(c) - dt*mean(dt*c)/mean(dt*dt)
  let s2 = s - mean(s) - dt*mean(dt*s)/mean(dt*dt)
  let gcc = mean(c2*c2)
  let gss = mean(s2*s2)
  let gcs = mean(c2*s2)
  let det = gcc*gss - gcs*gcs
  let xc = mean((x - mean(x))*c2)
  let xs = mean((x - mean(x))*s2)
  let yc = mean((y - mean(y))*c2)
  let ys = mean((y - mean(y))*s2)
  let ax = sqrt(((gss*xc - gcs*xs)/det)^2 + ((gcc*xs - gcs*xc)/det)^2)
  let ay = sqrt(((gss*yc - gcs*ys)/det)^2 + ((gcc*ys - gcs*yc)/det)^2)
  let rejection_tran_db = 20*log10(ay/ax)
  let ripple_in_mvpp = 2000*ay
  let vclk_loaded_v = mean(x)
  let vclk_pp_mv = 1000*(vecmax(x) - vecmin(x))
  let vclk_drift_mv = 1000*3*mean(dt*(x - mean(x)))/mean(dt*dt)*1e-7
  let idd_loaded_ma = -1000*mean(vddr#branch[first,last])
  let load_ma = 1000*mean(vsense#branch[first,last])
  echo "ripple_in_mvpp = $&ripple_in_mvpp"
  if ripple_in_mvpp < 19 or ripple_in_mvpp > 21
    echo "vreg_char: the ripple on vdd is not the 20 mV pp that the bench applies"
    set failed = 1
  end
  echo "rejection_tran_db = $&rejection_tran_db"
  echo "vclk_loaded_v = $&vclk_loaded_v"
  echo "vclk_pp_mv = $&vclk_pp_mv"
  echo "vclk_drift_mv = $&vclk_drift_mv"
  echo "idd_loaded_ma = $&idd_loaded_ma"
  echo "load_ma = $&load_ma"
else
  echo "vreg_char: the ripple run stopped early"
  set failed = 1
end

* OPERATING POINT AT THE RUNNING LOAD
reset
op
let supply = v(vddr)
set vsup = "$&supply"
let vclk_v = v(vclk)
set vnom = "$&vclk_v"
set havelow = 0
let cm = supply - 0.175
set cm = "$&cm"
let headroom_mv = 1000*(v(vddr) - v(vclk))
let pass_margin_mv = 1000*(v(vddr) - v(vclk) - @n.xreg.xmpass.nsg13_lv_pmos[vdss])
let pass_ua = 1e6*@n.xreg.xmpass.nsg13_lv_pmos[ids]
let tail_ua = 1e6*@n.xreg.xmtl.nsg13_lv_nmos[ids]
echo "vclk_v = $&vclk_v"
echo "headroom_mv = $&headroom_mv"
echo "pass_margin_mv = $&pass_margin_mv"
echo "pass_ua = $&pass_ua"
echo "tail_ua = $&tail_ua"

* Every later analysis starts from reset, because an operating point started from the end state of
* another analysis often fails to converge, and each sweep begins at the corner's own point. reset
* also drops every alter, so each run sets its own.

* DROPOUT
* The sweep stops at 1.0 V, because below it the operating point of the pass gate no longer
* converges. The margin is how far vdd can fall below the corner's supply with vclk within 10 mV.
reset
dc vddr $vsup 1.0 -0.002
let points = floor(($vsup - 1.0)/0.002 + 0.5) + 1
if length(v(vclk)) < points
  echo "vreg_char: the dropout sweep stopped early"
  set failed = 1
else
  let ok = v(vclk) ge ($vnom - 0.01)
  let vdd_min = vecmin(ok*v(vddr) + (1 - ok)*10)
  let dropout_margin_mv = 1000*($vsup - vdd_min)
  echo "dropout_margin_mv = $&dropout_margin_mv"
  if vecmin(ok) > 0.5
    echo "vreg_char: vclk holds to the end of the dropout sweep at 1.0 V"
  end
  let low = floor(($vsup - 1.14)/0.002 + 0.5)
  let vlow = v(vclk)[low]
  set vlow = "$&vlow"
  set havelow = 1
end

* LINE REGULATION, 1.14 TO 1.26 V
reset
dc vddr $vsup 1.3 0.002
let high = floor((1.26 - $vsup)/0.002 + 0.5)
if length(v(vclk)) < high + 1 or $havelow = 0
  echo "vreg_char: the line sweep is incomplete"
  set failed = 1
else
  let line_mv_per_v = 1000*(v(vclk)[high] - $vlow)/0.12
  echo "line_mv_per_v = $&line_mv_per_v"
end

* LOAD REGULATION, 1 MA MORE
reset
dc vhand 1 5.26 4.26
let load_mv_per_ma = 1000*(v(vclk)[0] - v(vclk)[1])/v(vclk)[1]
echo "load_mv_per_ma = $&load_mv_per_ma"

* SUPPLY REJECTION, SMALL SIGNAL, AT THE RUNNING LOAD
reset
ac lin 1 10e6 10e6
let rejection_ac_db = -db(v(vclk))
echo "rejection_ac_db = $&rejection_ac_db"
reset
ac dec 20 1e3 1e9
let rejection_ac_min_db = -vecmax(db(v(vclk)))
echo "rejection_ac_min_db = $&rejection_ac_min_db"

* LOOP GAIN
* The amplifier sees vref - fb, so T = fb/(vref - fb) with the AC drive on vref. The cases are the
* running load, the clock stages at rest and 1 mA more.
foreach case 1 2 3
  reset
  alter vddr ac = 0
  alter vref ac = 1
  set name = running
  if $case = 2
    set name = static
    alter vhand dc = 1e-9
  end
  if $case = 3
    set name = heavy
    alter vhand dc = 5.26
  end
  destroy all
  ac dec 50 1e2 1e9
  let loop = v(xreg.fb)/(v(vref) - v(xreg.fb))
  let above = mag(loop) gt 1
  let count = length(loop)
  let crossings = count*mean(abs(above[1,count-1] - above[0,count-2]))
  if count < 351 or above[0] = 0 or crossings > 1.5 or crossings < 0.5
    echo "vreg_char: no loop gain, or it does not cross unity exactly once ($name)"
    set failed = 1
  else
    let k = count*mean(above)
    let ugf_mhz = 1e-6*real(frequency[k])
    let pm_deg = 180 + 180*ph(loop[k])/pi
    let dc_gain_db = db(loop[0])
    echo "ugf_{$name}_mhz = $&ugf_mhz"
    echo "phase_margin_{$name}_deg = $&pm_deg"
    echo "loop_gain_dc_{$name}_db = $&dc_gain_db"
  end
end

* START-UP WITH EN
* The clocks are parked, so the stages draw their static current and the step can be coarse. bld
* stands in for the rest of the running current in the first run. en rises at 1 us.
foreach case 1 2
  reset
  alter @vcp[sin] = [ $cm 0 1.5e9 0 0 0 ]
  alter @vcn[sin] = [ $cm 0 1.5e9 0 0 0 ]
  alter @vrf[pulse] = [ 0 0 0 30e-12 30e-12 1 2 ]
  alter @vddr[sin] = [ $vsup 0 10e6 0 0 0 ]
  alter @venctl[pulse] = [ 0 1 1e-6 100e-12 100e-12 1 2 ]
  set name = running
  alter @vhand[pwl] = [ 0 1 1 1 ]
  if $case = 2
    set name = static
    alter @vhand[pwl] = [ 0 0 1 0 ]
  end
  tran 2n 12u 0 5n
  linearize v(vclk) vddr#branch ben#branch
  let n = length(v(vclk)) - 1
  let final = v(vclk)[n]
  let off = abs(v(vclk) - final) gt 0.01*final
  let startup_us = 1e6*(vecmax(off*time) - 1e-6)
  let overshoot_mv = 1000*(vecmax(v(vclk)) - final)
  echo "startup_{$name}_us = $&startup_us"
  echo "startup_overshoot_{$name}_mv = $&overshoot_mv"
  if abs(final - $vnom) > 0.01
    echo "vreg_char: vclk did not start ($name)"
    set failed = 1
  end
end

* DISABLED
* read at 0.9 us of the last start-up run, with en low and the clock stages at rest
let vclk_off_mv = 1000*v(vclk)[450]
let idd_off_ua = -1e6*vddr#branch[450]
let ien_off_ua = 1e6*abs(ben#branch[450])
echo "vclk_off_mv = $&vclk_off_mv"
echo "idd_off_ua = $&idd_off_ua"
echo "ien_off_ua = $&ien_off_ua"
if vclk_off_mv > 10 or idd_off_ua > 10
  echo "vreg_char: en low does not turn the regulator off"
  set failed = 1
end

if $failed > 0
  quit 1
end
.endc

.end
