clkbuf characterisation: tank drive at 5.5 to 6.6 GHz, 150 fF loads, div2_cml on the tap

.param vbcm_dc=1.00 amp=0.40 cm=0.45 fin=6e9
.options method=trap

* SUPPLIES AND BIAS
* The cell has its own supply so that only its vdd moves in the sensitivity runs.
vddc vddc 0 {vdd}
vbcm vbcm 0 {vbcm_dc}
vdds vdds 0 {vdd}
ibias vdds ibias 50u

* TANK DRIVE
vsp sp 0 dc {cm} ac 1 0 sin({cm} {amp} {fin} 0 0 0)
vsn sn 0 dc {cm} ac 1 180 sin({cm} {amp} {fin} 0 0 180)
rsp sp inp 100
rsn sn inn 100

xdut inp inn outp outn tapp tapn ibias vbcm vddc 0 clkbuf

* LOADS
* cwtp and cwtn are the macro's 100 um route from the tap to the divider. rtp
* and rtn connect the divider. The tap-load cases open them and connect the
* dummy capacitors (the load proposed for the Q buffer's tap) through rdp and rdn.
cloadp outp 0 150f
cloadn outn 0 150f
cwtp tapp 0 15f
cwtn tapn 0 15f
rtp tapp tdp 1m
rtn tapn tdn 1m
vddl vddl 0 {vdd}
ild vddl ldiv 50u
xdiv tdp tdn divp divn ldiv vddl 0 div2_cml
rdp tapp cdp 1e12
rdn tapn cdn 1e12
xcdp cdp 0 cap_cmim w=4.8u l=4.8u m=1
xcdn cdn 0 cap_cmim w=4.8u l=4.8u m=1

.control
set num_threads=1
set failed = 0
let vnom = @vddc[dc]

* OPERATING POINT
* A vector that does not exist leaves the old value in place, so every figure
* starts from a sentinel and is checked before it is printed.
op
let tail_margin_mv = -1e30
let tail_ma = -1e30
let converter_bias_ua = -1e30
let tail_margin_mv = 1000*(v(xdut.tail) - @n.xdut.xmt.nsg13_lv_nmos[vdss])
let tail_ma = 1000*@n.xdut.xmt.nsg13_lv_nmos[ids]
let converter_bias_ua = 1e6*@n.xdut.xman_p.nsg13_lv_nmos[ids]
if tail_margin_mv < -1e29 or tail_ma < -1e29 or converter_bias_ua < -1e29
  echo "clkbuf_char: an operating-point figure could not be read"
  set failed = 1
end
echo "tail_margin_mv = $&tail_margin_mv"
echo "tail_ma = $&tail_ma"
echo "converter_bias_ua = $&converter_bias_ua"

* SMALL-SIGNAL INPUT ADMITTANCE
ac lin 1 6e9 6e9
let yin = -i(vsp)/v(inp)
let cin_ss_ff = 1e15*imag(yin)/(2*pi*6e9)
let rin_ss_kohm = 1e-3/real(yin)
echo "cin_smallsignal_ff = $&cin_ss_ff"
echo "rin_smallsignal_kohm = $&rin_ss_kohm"

* TRANSIENT CASES
* Each case runs 14 ns and reads the last twelve periods, after the coupling
* capacitors have settled.
*   1     nominal drive, 0.40 V at 6.0 GHz, every figure
*   2, 3  drive of 0.30 and 0.55 V
*   4-6   5.5, 6.15 and 6.6 GHz
*   7, 8  the cell's vdd 50 mV down and up, for the delay slope
*   9, 10 the tap on the dummy capacitors, then on its route alone
* Full swing and duty are required from 5.5 to 6.15 GHz, the top of the
* specification's tuning range. At 6.6 GHz the divider must still divide on at
* least 250 mV of tap swing, and the output levels are only printed.
setplot const
compose amps values 0.40 0.30 0.55 0.40 0.40 0.40 0.40 0.40 0.40 0.40
compose freqs values 6e9 6e9 6e9 5.5e9 6.15e9 6.6e9 6e9 6e9 6e9 6e9
compose steps values 0 0 0 0 0 0 1 2 0 0
compose loads values 1 1 1 1 1 1 1 1 2 3
compose tags values 0 1 2 3 4 5 0 0 6 7
foreach case 1 2 3 4 5 6 7 8 9 10
  let index = $case - 1
  let aset = amps[index]
  let fset = freqs[index]
  let vset = vnom + 0.05*((steps[index] eq 2) - (steps[index] eq 1))
  let load = loads[index]
  let tagno = tags[index]
  set tag = ""
  if tagno = 1
    set tag = a300_
  end
  if tagno = 2
    set tag = a550_
  end
  if tagno = 3
    set tag = f5p5_
  end
  if tagno = 4
    set tag = f6p15_
  end
  if tagno = 5
    set tag = f6p6_
  end
  if tagno = 6
    set tag = dummy_
  end
  if tagno = 7
    set tag = open_
  end
  set vnow = "$&vset"
  alter vddc dc = $vnow
  alter vsp sin = [ 0.45 $&aset $&fset 0 0 0 ]
  alter vsn sin = [ 0.45 $&aset $&fset 0 0 180 ]
  if load = 1
    alter rtp = 1e-3
    alter rtn = 1e-3
    alter rdp = 1e12
    alter rdn = 1e12
  end
  if load = 2
    alter rtp = 1e12
    alter rtn = 1e12
    alter rdp = 1e-3
    alter rdn = 1e-3
  end
  if load = 3
    alter rtp = 1e12
    alter rtn = 1e12
    alter rdp = 1e12
    alter rdn = 1e12
  end
  tran 0.5p 14n 0 3.333p
  linearize v(inp) v(inn) v(outp) v(outn) v(tapp) v(divp) v(divn) v(xdut.gp) v(xdut.tail) v(xdut.dp) v(xdut.dn) v(xdut.x1p) v(xdut.x2p) v(xdut.x3p) v(xdut.x1n) v(xdut.x2n) v(xdut.x3n) vsp#branch vsn#branch vddc#branch

  let last = 27999
  let first = last + 1 - floor(12/fset/0.5e-12 + 0.5)
  let count = last - first + 1
  let tw = time[first,last]
  let dt = tw[1] - tw[0]
  let vc = vset
  let strict = ($case lt 6) + ($case gt 8)

  * levels, duty and edges
  foreach node outp outn
    let x = 0*tw - 1e30
    let x = v($node)[first,last]
    if vecmax(x) < -1e29
      echo "clkbuf_char: case $case: no waveform for $node"
      set failed = 1
    end
    let low = vecmin(x)
    let high = vecmax(x)
    let above = x gt vc/2
    let flips = count*mean(abs(above[1,count-1] - above[0,count-2]))
    * 24 crossings in twelve periods, one more or less where an edge meets the window end
    if flips < 22.5 or flips > 25.5
      echo "clkbuf_char: case $case: $node does not cross vdd/2 twice a period"
      set failed = 1
    end
    if $case < 7
      echo "{$tag}{$node}_low_v = $&low"
      echo "{$tag}{$node}_high_v = $&high"
      if flips > 22.5 and flips < 25.5
        let duty = 100*mean(above)
        echo "{$tag}duty_{$node}_pct = $&duty"
        if strict > 0 and abs(duty - 50) > 2
          echo "clkbuf_char: case $case: $node duty cycle is more than 2 % from 50 %"
          set failed = 1
        end
      end
      if low > 0.1*vc or high < 0.9*vc
        if strict > 0
          echo "clkbuf_char: case $case: $node does not reach 10 and 90 % of vdd"
          set failed = 1
        end
      else
        let slope = x[1,count-1] - x[0,count-2]
        let band = (x[1,count-1] gt 0.1*vc)*(x[1,count-1] lt 0.9*vc)
        let rise = 1e12*count*mean(band*(slope gt 0))*dt/12
        let fall = 1e12*count*mean(band*(slope lt 0))*dt/12
        echo "{$tag}rise_{$node}_ps = $&rise"
        echo "{$tag}fall_{$node}_ps = $&fall"
      end
    end
  end

  * internal stage levels, one side
  if $case = 1
    foreach node x1p x2p x3p
      let x = 0*tw - 1e30
      let x = v(xdut.$node)[first,last]
      if vecmax(x) < -1e29
        echo "clkbuf_char: no waveform for $node"
        set failed = 1
      end
      let low = vecmin(x)
      let high = vecmax(x)
      echo "{$node}_low_v = $&low"
      echo "{$node}_high_v = $&high"
    end
  end

  * delay, traced edge by edge through every stage
  * Each stage is followed from the previous crossing to its own next crossing
  * in the right direction, so a delay longer than a period is counted whole.
  * Internal nodes are read at their own mean, the outputs at vdd/2. Both
  * input edges are traced and averaged.
  let vin = v(inp)[first,last] - v(inn)[first,last]
  let ta = tw[0,count-2]
  foreach side 1 2
    if $side = 1
      set out = outp
      set path = ( xdut.dn xdut.x1p xdut.x2p xdut.x3p outp )
    else
      set out = outn
      set path = ( xdut.dp xdut.x1n xdut.x2n xdut.x3n outn )
    end
    let total = 0
    foreach edge 1 2
      let a = vin[0,count-2]
      let b = vin[1,count-1]
      if $edge = 1
        let hit = (a lt 0)*(b ge 0)
      else
        let hit = (a gt 0)*(b le 0)
      end
      let tc = ta + dt*(0 - a)/(b - a + (b eq a))
      let ok = hit*(tc gt tw[1200])
      let tnow = vecmin(ok*tc + (1 - ok))
      if tnow > 0.5
        echo "clkbuf_char: case $case: no input zero crossing in the window"
        set failed = 1
      end
      let t0 = tnow
      * the CML drain of the outp path falls on a rising input
      let dir = 1
      if $side = 1 and $edge = 1
        let dir = -1
      end
      if $side = 2 and $edge = 2
        let dir = -1
      end
      let stage = 0
      foreach node $path
        let stage = stage + 1
        let x = 0*tw - 1e30
        let x = v($node)[first,last]
        if vecmax(x) < -1e29
          echo "clkbuf_char: case $case: no waveform for $node"
          set failed = 1
        end
        let level = mean(x)
        if stage = 5
          let level = vc/2
        end
        let a = x[0,count-2]
        let b = x[1,count-1]
        if dir > 0
          let hit = (a lt level)*(b ge level)
        else
          let hit = (a gt level)*(b le level)
        end
        let tc = ta + dt*(level - a)/(b - a + (b eq a))
        let ok = hit*(tc gt tnow)
        let tnext = vecmin(ok*tc + (1 - ok))
        if tnext > 0.5
          echo "clkbuf_char: case $case: no crossing of $node after the input edge"
          set failed = 1
        end
        let tnow = tnext
        let dir = -dir
      end
      let total = total + (tnow - t0)/2
    end
    let delay = 1e12*total
    if $case < 7
      echo "{$tag}delay_{$out}_ps = $&delay"
    end
    if $case = 1
      set dnom_{$out} = "$&delay"
    end
    if $case = 7
      set dlo_{$out} = "$&delay"
    end
    if $case = 8
      set dhi_{$out} = "$&delay"
    end
    if $case > 8
      if $side = 1
        let shift = delay - $dnom_outp
      else
        let shift = delay - $dnom_outn
      end
      echo "{$tag}delay_shift_{$out}_ps = $&shift"
    end
  end

  * the divider on the tap must divide by two, twelve edges in the window
  if load = 1
    let divided = (v(divp)[first,last] - v(divn)[first,last]) gt 0
    let div_edges = count*mean(abs(divided[1,count-1] - divided[0,count-2]))
    if div_edges < 10.5 or div_edges > 13.5
      echo "clkbuf_char: case $case: the divider on the tap does not divide by two"
      set failed = 1
    end
  end
  if $case < 7
    let div = v(divp)[first,last]
    let div_swing_mv = 1000*(vecmax(div) - vecmin(div))
    echo "{$tag}div_swing_mv = $&div_swing_mv"
    let tap = v(tapp)[first,last]
    let tap_swing_mv = 1000*(vecmax(tap) - vecmin(tap))
    echo "{$tag}tap_swing_mv = $&tap_swing_mv"
    if $case = 6 and tap_swing_mv < 250
      echo "clkbuf_char: case 6: the tap swings less than 250 mV at 6.6 GHz"
      set failed = 1
    end
  end

  * supply current at the nominal point
  if $case = 1
    let idd_ma = -1000*mean(vddc#branch[first,last])
    let power_mw = idd_ma*vc
    echo "idd_ma = $&idd_ma"
    echo "power_mw = $&power_mw"
  end

  * input admittance, fundamental of the input current
  if $case = 1 or $case > 8
    let w = 2*pi*fset
    let c = cos(w*tw)
    let s = sin(w*tw)
    foreach side p n
      let vv = v(in{$side})[first,last]
      let ii = -vs{$side}#branch[first,last]
      let av = mean(vv*c)
      let bv = mean(vv*s)
      let ai = mean(ii*c)
      let bi = mean(ii*s)
      let mag = av*av + bv*bv
      let cin = 1e15*(ai*bv - bi*av)/mag/w
      let rin = 1e-3*mag/(ai*av + bi*bv)
      echo "{$tag}cin_{$side}_ff = $&cin"
      echo "{$tag}rin_{$side}_kohm = $&rin"
      if $case = 1
        set cnom_{$side} = "$&cin"
      end
    end
    if $case > 8
      let shift = 1000*(cin - $cnom_n)
      echo "{$tag}cin_shift_af = $&shift"
    end
  end

  * gate stress at the largest drive
  if $case = 3
    let g = v(xdut.gp)[first,last]
    let vgs = g - v(xdut.tail)[first,last]
    let vgd = g - v(xdut.dn)[first,last]
    let gate_peak_v = vecmax(g)
    let vgs_peak_v = vecmax(vgs)
    let vgd_peak_v = vecmax(vgd)
    echo "gate_peak_v = $&gate_peak_v"
    echo "gate_vgs_peak_v = $&vgs_peak_v"
    echo "gate_vgd_peak_v = $&vgd_peak_v"
  end
  destroy all
end

* DELAY SLOPE ON VDD
if $?dlo_outp = 0 or $?dhi_outp = 0 or $?dlo_outn = 0 or $?dhi_outn = 0
  echo "clkbuf_char: the supply steps gave no delay"
  quit 1
end
let sens_p = ($dhi_outp - $dlo_outp)/0.1
let sens_n = ($dhi_outn - $dlo_outn)/0.1
let ripple_p = abs(sens_p)*0.02
let ripple_n = abs(sens_n)*0.02
echo "delay_vdd_outp_ps_per_v = $&sens_p"
echo "delay_vdd_outn_ps_per_v = $&sens_n"
echo "ripple_outp_ps_pp = $&ripple_p"
echo "ripple_outn_ps_pp = $&ripple_n"

if $failed > 0
  quit 1
end
.endc

.end
