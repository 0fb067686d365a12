Kisqua div2_cml: self-oscillation, input capacitance, sensitivity and supply sensitivity
.param fin=6e9 amp=0.175 dvdd=0 vdc=0 ibias_second=25u

* SUPPLIES, the divider under test on vdd1 and its load divider on vdd2
vdd1 vdd1 0 {vdd+dvdd}
vdd2 vdd2 0 {vdd}
ib1 vdd1 ib1 50u
ib2 vdd2 ib2 {ibias_second}

* CLOCK TAP, sine of amplitude amp around vdd - 0.2 V through rsrc per side; vdc=1 holds it at rest
vip sip 0 sin({vdd-0.2} {amp*(1-vdc)} {fin}) ac 0.5
vin sin 0 sin({vdd-0.2} {-amp*(1-vdc)} {fin}) ac 0.5 180
rip sip ckp 150
rin sin ckn 150

* DIVIDER UNDER TEST, loaded by the next divider through 30 um of route
xd1 ckp ckn o1p o1n ib1 vdd1 0 div2_cml
r1p o1p w1p 10
r1n o1n w1n 10
c1p w1p 0 5f
c1n w1n 0 5f
xd2 w1p w1n o2p o2n ib2 vdd2 0 div2_cml
c2p o2p 0 40f
c2n o2n 0 40f

* A perfectly balanced latch pair is a valid DC solution, so one output of each divider starts displaced
.ic v(xd1.mp)={vdd-0.3} v(xd2.mp)={vdd-0.3}

.control
set num_threads=1
option method=trap
let pi = 3.14159265

* INPUT CAPACITANCE at 6 GHz, small signal at the rest point, per pin with the other in antiphase
ac lin 1 6e9 6e9
let yin = (v(sip) - v(ckp)) / 150 / v(ckp)
let input_cap_rest_ff = imag(yin) / (2 * pi * 6e9) * 1e15
echo "input_cap_rest_ff = $&input_cap_rest_ff"

* NOMINAL RUN at 6 GHz: power, output swing, delay, and the fundamental of the pin current
tran 3.33p 8n 0 3.33p
let w = 2 * pi * 6e9
let ipin = (v(sip) - v(ckp)) / 150
let vpc = v(ckp) * cos(w * time)
let vps = v(ckp) * sin(w * time)
let ipc = ipin * cos(w * time)
let ips = ipin * sin(w * time)
meas tran a1 integ vpc from=3n to=8n > /dev/null
meas tran b1 integ vps from=3n to=8n > /dev/null
meas tran a2 integ ipc from=3n to=8n > /dev/null
meas tran b2 integ ips from=3n to=8n > /dev/null
* phasors as x = Re(X exp(jwt)), so X = cos part - j sin part
let vr = a1
let vi = -b1
let ir = a2
let ii = -b2
let input_cap_ff = (ii * vr - ir * vi) / (vr * vr + vi * vi) / w * 1e15
echo "input_cap_ff = $&input_cap_ff"
meas tran i1 avg i(vdd1) from=3n to=8n > /dev/null
meas tran i2 avg i(vdd2) from=3n to=8n > /dev/null
meas tran vdd1v find v(vdd1) at=1n > /dev/null
let power_first_mw = -i1 * vdd1v * 1e3
let power_second_mw = -i2 * vdd1v * 1e3
echo "power_first_mw = $&power_first_mw"
echo "power_second_mw = $&power_second_mw"
meas tran omax max v(o1p) from=3n to=8n > /dev/null
meas tran omin min v(o1p) from=3n to=8n > /dev/null
let swing_out_v = omax - omin
echo "swing_out_v = $&swing_out_v"

* DELAY and its vdd sensitivity, clock crossing to output crossing, at vdd -25, 0 and +25 mV
foreach j 0 1 2
  let dv = -0.025 + 0.025 * $j
  alterparam dvdd = $&dv
  reset
  tran 1p 4n 0 1p
  meas tran tox when v(o1p)=v(o1n) rise=10 > /dev/null
  meas tran tcx when v(ckp)=v(ckn) cross=last to=$&tox > /dev/null
  let dl = (tox - tcx) * 1e12
  set delay$j = "$&dl"
end
let delay_ps = $delay1
let delay_vdd_ps_per_v = ($delay2 - $delay0) / 0.05
echo "delay_ps = $&delay_ps"
echo "delay_vdd_ps_per_v = $&delay_vdd_ps_per_v"
alterparam dvdd = 0

* SELF-OSCILLATION with the clock held at its rest level
alterparam vdc = 1
reset
tran 5p 15n 0 5p
let n = length(time)
let tt = time[1,n-1]
let oh = (v(o1p) - v(o1n)) gt 0
let oup = (oh[1,n-1] - oh[0,n-2]) gt 0.5
let fso_count = mean(oup * (tt gt 5n)) * length(tt)
let self_oscillation_ghz = 0
if fso_count > 5.5
  let kb = fso_count - 1
  meas tran ta when v(o1p)=v(o1n) rise=1 from=5n > /dev/null
  meas tran tb when v(o1p)=v(o1n) rise=$&kb from=5n > /dev/null
  let self_oscillation_ghz = (kb - 1) / (tb - ta) * 1e-9
end
echo "self_oscillation_ghz = $&self_oscillation_ghz"
alterparam vdc = 0

* SENSITIVITY, least single-ended peak-to-peak input that divides, from 1 to 12 GHz in MHz steps of the list
* A run divides when the output makes exactly ten rising crossings in twenty input cycles and ten of
* its periods span twenty input periods within 2 %.
set range_low = 0
set range_high = 0
set useful_low = 0
set useful_high = 0
foreach f 1000 2000 3000 4000 5000 5500 6000 6600 7000 7500 8000 8500 9000 10000 11000 12000
  set least = 999
  foreach pp 20 40 60 80 100 150 200 250 300 400
    if $least > 998
      let fhz = $f * 1e6
      let am = $pp / 2000
      alterparam fin = $&fhz
      alterparam amp = $&am
      reset
      let ts = 1 / fhz / 50
      let te = 44 / fhz
      tran $&ts $&te 0 $&ts
      let fhz = $f * 1e6
      let n = length(time)
      let tt = time[1,n-1]
      let oh = (v(o1p) - v(o1n)) gt 0
      let oup = (oh[1,n-1] - oh[0,n-2]) gt 0.5
      let cnt = mean(oup * (tt gt 24 / fhz)) * length(tt)
      if abs(cnt - 10) < 0.5
        let t0 = 24 / fhz
        meas tran ta when v(o1p)=v(o1n) rise=1 from=$&t0 > /dev/null
        meas tran tb when v(o1p)=v(o1n) rise=9 from=$&t0 > /dev/null
        let err = abs((tb - ta) * fhz / 16 - 1)
        if err < 0.02
          set least = $pp
        end
      end
    end
  end
  echo "sensitivity_mv_at_mhz_$f = $least"
  if $least < 301
    if $range_low < 0.5
      set range_low = $f
    end
    set range_high = $f
  end
  if $least < 151
    if $useful_low < 0.5
      set useful_low = $f
    end
    set useful_high = $f
  end
end
echo "range_low_mhz = $range_low"
echo "range_high_mhz = $range_high"
echo "useful_low_mhz = $useful_low"
echo "useful_high_mhz = $useful_high"

* CHAIN OF TWO at 0.3 V pp from 5.5 to 6.6 GHz, the second divider at 25 uA
alterparam amp = 0.15
set chain_ok = 1
foreach f 5500 6000 6600
  let fhz = $f * 1e6
  alterparam fin = $&fhz
  reset
  let ts = 1 / fhz / 50
  let te = 88 / fhz
  tran $&ts $&te 0 $&ts
  let fhz = $f * 1e6
  let n = length(time)
  let tt = time[1,n-1]
  let oh = (v(o2p) - v(o2n)) gt 0
  let oup = (oh[1,n-1] - oh[0,n-2]) gt 0.5
  let cnt = mean(oup * (tt gt 48 / fhz)) * length(tt)
  let ok = 0
  if abs(cnt - 10) < 0.5
    let t0 = 48 / fhz
    meas tran ta when v(o2p)=v(o2n) rise=1 from=$&t0 > /dev/null
    meas tran tb when v(o2p)=v(o2n) rise=9 from=$&t0 > /dev/null
    let ok = abs((tb - ta) * fhz / 32 - 1) lt 0.02
  end
  if ok < 0.5
    set chain_ok = 0
  end
end
echo "second_divides_2p75_to_3p3_ghz = $chain_ok"
.endc
.end
