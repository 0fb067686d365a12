Kisqua vreg: regulation, supply rejection, loop gain and start-up with div6_tspc and pfd on vclk

.param tref=3.7n rhand=4.26k fin=1.5e9 amp=0.2
.csparam tref={tref}
.options method=trap

* SUPPLIES, REFERENCE AND ENABLE
* Only vddr carries the ripple, so its current is the regulator's and its load's. vddo feeds the
* div2_cml and the pump gates. en comes from a kit inverter on the regulator's own
* supply.
vddr vddr 0 dc {vdd} ac 1 sin({vdd} 0.01 10e6 100n 0 0)
vddo vddo 0 {vdd}
venb enbs 0 dc 0 pulse(0 0 0 100p 100p 1 2)
xen en enbs vddr 0 sg13g2_inv_1

* vref as the bias block delivers it: 0.60 V behind about 96 kohm and its 2 pF
vrs vrs 0 dc 0.6 ac 0
rrs vrs vref 96k
crs vref 0 2p

xreg en vref vclk vddr 0 vreg
vsense vclk vclkl 0

* An AC current into the amplifier's reference input drives the loop gain runs. vref itself must
* stay quiet there, because it also carries the cascode gates.
iinj 0 xreg.rs dc 0 ac 0

* A second regulator with nothing on vclk but its own divider, for the loop gain without a load.
* It has its own vref network, so its soft-start does not slow the first one's.
rrsi vrs vrefi 96k
crsi vrefi 0 2p
xidle en vrefi vclki vddo 0 vreg
iinji 0 xidle.rs dc 0 ac 0

* DIVIDE-BY-6 ON VCLK
* A div2_cml at 25 uA, clocked at 3 GHz through 1 kohm, makes the 1.5 GHz input as in div_tspc.
* One latch node starts displaced, because the balanced latch pair is a DC solution.
ib2 vddo ib2 25u
vcp scp 0 dc {vdd-0.2} sin({vdd-0.2} {amp} {2*fin} 0 0 0)
vcn scn 0 dc {vdd-0.2} sin({vdd-0.2} {amp} {2*fin} 0 0 180)
rcp scp ckp 1k
rcn scn ckn 1k
ccp ckp 0 5f
ccn ckn 0 5f
xd2 ckp ckn o2p o2n ib2 vddo 0 div2_cml
r2p o2p inp 10
r2n o2n inn 10
cwp inp 0 8f
cwn inn 0 8f
.ic v(xd2.mp)={vdd-0.3}

* The counter is held in reset for the operating point, where a free counter has many solutions,
* and is released at 1 ns.
vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
xdiv inp inn fb rst_n vclkl 0 div6_tspc
cwfb fb 0 30f

* PHASE DETECTOR ON VCLK, ref at 250 MHz from a 100 ohm source
vrf rf 0 pulse(0 {vdd} {tref} 30p 30p 1.97n 4n)
rrf rf ref 100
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

* RUNNING LOAD
* With the clocks parked the stages draw only their static current. bld adds a conductance for the
* rest of the running current, set from the ripple run at this corner, and v(hand) scales it: 0 at
* rest, 1 running, 1 mA more for the heavy case.
vhand hand 0 dc 0
bld vclk 0 i=v(vclk)*v(hand)/{rhand}

.control
set failed = 0

* RIPPLE WITH THE CLOCK STAGES RUNNING
* 20 mV pp at 10 MHz from 100 ns, read over three ripple periods from 200 ns. Three periods hold
* whole cycles of 250 MHz and 1.5 GHz, so the load's own current drops out.
tran 6.25p 500n 0 6.25p

set ran = 0
let tend = time[length(time) - 1]
if tend < 499e-9
  echo "vreg_char: the ripple run stopped early"
  set failed = 1
else
  set ran = 1
end

if $ran = 1
  linearize v(vclk) v(vddr) v(fb) vddr#branch vsense#branch
  let first = 32000
  let last = 79999
  let tw = time[first,last]
  let c = cos(2*pi*10e6*tw)
  let s = sin(2*pi*10e6*tw)
  let x = v(vclk)[first,last]
  let y = v(vddr)[first,last]
  let dt = tw - mean(tw)

* Fit an offset, a ramp and the 10 MHz pair together, so a slow drift does not leak into the
* ripple amplitude.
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
  let vdd_to_vclk_db = 20*log10(ax/ay)
  let rejection_tran_db = -vdd_to_vclk_db
  let ripple_in_mvpp = 2000*ay
  let vclk_ripple_mvpp = 2000*ax
  let vclk_loaded_v = mean(x)
  let vclk_pp_mv = 1000*(vecmax(x) - vecmin(x))
  let load_ma = 1000*mean(vsense#branch[first,last])
  let fbedges = length(tw)*mean((v(fb)[first+1,last] gt 0.5) * (v(fb)[first,last-1] le 0.5))
  echo "ripple_in_mvpp = $&ripple_in_mvpp"
  if ripple_in_mvpp < 19 or ripple_in_mvpp > 21
    echo "vreg_char: the ripple on vdd is not the 20 mV pp that the bench applies"
    set failed = 1
  end
  if fbedges < 70 or fbedges > 80
    echo "vreg_char: div6_tspc did not run through the ripple window ($&fbedges fb edges)"
    set failed = 1
  end
  echo "vdd_to_vclk_db = $&vdd_to_vclk_db"
  echo "rejection_tran_db = $&rejection_tran_db"
  echo "vclk_ripple_mvpp = $&vclk_ripple_mvpp"
  echo "vclk_loaded_v = $&vclk_loaded_v"
  echo "vclk_pp_mv = $&vclk_pp_mv"
  echo "load_running_ma = $&load_ma"
  set vloaded = "$&vclk_loaded_v"
  set loadma = "$&load_ma"
end

* OPERATING POINTS AT REST AND RUNNING
* Every later analysis starts from reset, because an operating point started from the end state of
* another analysis often fails to converge. reset also drops every alter, so each run sets its own.
reset
op
let load_rest = i(vsense)
let vclk_rest_v = v(vclk)
let idd_rest = -i(vddr)
let own_rest_ua = 1e6*(idd_rest - load_rest)
let load_rest_ma = 1000*load_rest
echo "vclk_rest_v = $&vclk_rest_v"
echo "load_rest_ma = $&load_rest_ma"
echo "own_current_rest_ua = $&own_rest_ua"

* bld takes the running current less the static current, both at this corner
let rh = 4.26e3
if $ran = 1
  let extra = 1e-3*$loadma - load_rest
  if extra < 50e-6
    echo "vreg_char: the running load is not above the static load"
    set failed = 1
  else
    let rh = $vloaded/extra
    alterparam rhand = $&rh
    let hand_ua = 1e6*extra
    echo "hand_ua = $&hand_ua"
  end
end
set rh = "$&rh"
set vrest = "$&vclk_rest_v"

reset
alter vhand dc = 1
op
let supply = v(vddr)
set vsup = "$&supply"
let vclk_v = v(vclk)
set vnom = "$&vclk_v"
let load_run = i(vsense) + v(vclk)*v(hand)/$rh
let idd_run = -i(vddr)
let own_current_ua = 1e6*(idd_run - load_run)
let headroom_mv = 1000*(v(vddr) - v(vclk))
let pass_margin_mv = 1000*(v(vddr) - v(vclk) - @n.xreg.xmpass.nsg13_lv_pmos[vdss])
let pass_ua = 1e6*@n.xreg.xmpass.nsg13_lv_pmos[ids]
let tail_ua = 1e6*@n.xreg.xmtl.nsg13_lv_pmos[ids]
let load_step_mv = 1000*($vrest - vclk_v)
let vclk_error_mv = 1000*(vclk_v - 1)
let park = supply - 0.2
set park = "$&park"
echo "vclk_v = $&vclk_v"
echo "vclk_error_mv = $&vclk_error_mv"
echo "load_step_mv = $&load_step_mv"
echo "own_current_ua = $&own_current_ua"
echo "headroom_mv = $&headroom_mv"
echo "pass_margin_mv = $&pass_margin_mv"
echo "pass_ua = $&pass_ua"
echo "tail_ua = $&tail_ua"

* DROPOUT
* The margin is how far vdd can fall below the corner's supply with vclk within 10 mV.
reset
alter vhand dc = 1
dc vddr $vsup 1.0 -0.002
let points = floor(($vsup - 1.0)/0.002 + 0.5) + 1
set havelow = 0
if length(v(vclk)) < points
  echo "vreg_char: the dropout sweep stopped early"
  set failed = 1
else
  let ok = v(vclk) ge ($vnom - 0.01)
  let vdd_min = vecmin(ok*v(vddr) + (1 - ok)*10)
  let dropout_margin_mv = 1000*($vsup - vdd_min)
  echo "dropout_margin_mv = $&dropout_margin_mv"
  let low = floor(($vsup - 1.14)/0.002 + 0.5)
  let vlow = v(vclk)[low]
  set vlow = "$&vlow"
  set havelow = 1
end

* LINE REGULATION, 1.14 TO 1.26 V
reset
alter vhand dc = 1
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
let heavy = 1 + 1e-3*$rh
set heavy = "$&heavy"
reset
dc vhand 1 $heavy 0.05
let points = floor(($heavy - 1)/0.05) + 1
if length(v(vclk)) < points
  echo "vreg_char: the load sweep stopped early"
  set failed = 1
else
  let n = length(v(vclk)) - 1
  let dload = v(vclk)[n]*(v(hand)[n] - 1)/$rh
  let load_mv_per_ma = (v(vclk)[0] - v(vclk)[n])/dload
  echo "load_mv_per_ma = $&load_mv_per_ma"
end

* SUPPLY REJECTION, SMALL SIGNAL, RUNNING AND AT REST
foreach case 1 0
  set name = running
  if $case = 0
    set name = rest
  end
  reset
  alter vhand dc = $case
  ac dec 20 1e3 1e9
  let gain = db(v(vclk))
  meas ac g10 find gain at=10e6 > /dev/null
  let rejection_ac_db = -g10
  let rejection_ac_min_db = -vecmax(gain)
  let above = gain ge vecmax(gain)
  let fworst_mhz = 1e-6*vecmax(above*real(frequency))
  echo "rejection_ac_{$name}_db = $&rejection_ac_db"
  echo "rejection_ac_min_{$name}_db = $&rejection_ac_min_db"
  echo "rejection_ac_min_{$name}_mhz = $&fworst_mhz"
end

* LOOP GAIN
* With the AC drive on rs the amplifier sees rs - fb, so the loop gain is T = fb/(rs - fb). The
* cases are the running load, the clock stages at rest, 1 mA more, and the idle regulator.
foreach case 1 2 3 4
  reset
  alter vddr ac = 0
  alter iinj ac = 1u
  alter iinji ac = 1u
  set name = running
  set cell = xreg
  alter vhand dc = 1
  if $case = 2
    set name = rest
    alter vhand dc = 0
  end
  if $case = 3
    set name = heavy
    alter vhand dc = $heavy
  end
  if $case = 4
    set name = noload
    set cell = xidle
    alter vhand dc = 0
  end
  ac dec 50 1e2 1e9
  let loop = v({$cell}.fb)/(v({$cell}.rs) - v({$cell}.fb))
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
foreach case 1 0
  set name = running
  if $case = 0
    set name = rest
  end
  reset
  alter @vcp[sin] = [ $park 0 3e9 0 0 0 ]
  alter @vcn[sin] = [ $park 0 3e9 0 0 0 ]
  alter @vrf[pulse] = [ 0 0 0 30e-12 30e-12 1 2 ]
  alter @vddr[sin] = [ $vsup 0 10e6 0 0 0 ]
  alter @venb[pulse] = [ $vsup 0 1e-6 100e-12 100e-12 1 2 ]
  alter vhand dc = $case
  tran 1n 8u 0 1n
  linearize v(vclk) v(en) vddr#branch
  let n = length(v(vclk)) - 1
  let final = v(vclk)[n]
  let off = abs(v(vclk) - final) gt 0.01*final
  let startup_us = 1e6*(vecmax(off*time) - 1e-6)
  let overshoot_mv = 1000*(vecmax(v(vclk)) - final)
  echo "startup_{$name}_us = $&startup_us"
  echo "startup_final_{$name}_v = $&final"
  echo "startup_overshoot_{$name}_mv = $&overshoot_mv"
  if abs(final - $vnom) > 0.01
    echo "vreg_char: vclk did not start ($name)"
    set failed = 1
  end
end

* DISABLED
* read at 0.9 us of the last start-up run, with en low and the clock stages at rest
meas tran vclk_off find v(vclk) at=0.9u > /dev/null
meas tran idd_off find vddr#branch at=0.9u > /dev/null
meas tran en_off find v(en) at=0.9u > /dev/null
let vclk_off_mv = 1000*vclk_off
let idd_off_ua = -1e6*idd_off
echo "vclk_off_mv = $&vclk_off_mv"
echo "idd_off_ua = $&idd_off_ua"
if en_off > 0.01
  echo "vreg_char: en is not low before the start"
  set failed = 1
end
if vclk_off_mv > 10 or idd_off_ua > 10
  echo "vreg_char: en low does not turn the regulator off"
  set failed = 1
end

if $failed > 0
  quit 1
end
.endc

.end
