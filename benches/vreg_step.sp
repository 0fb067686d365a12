Kisqua vreg: vclk when div6_tspc and pfd start and stop

.param fin=1.5e9 amp=0.2
.options method=trap

* SUPPLIES, REFERENCE AND ENABLE
* vddo feeds the div2_cml and the pump gates, so vdd carries only the regulator and its load.
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
venb enbs 0 0
xen en enbs vdd 0 sg13g2_inv_1

* vref as the bias block delivers it: 0.60 V behind about 96 kohm and its 2 pF
vrs vrs 0 0.6
rrs vrs vref 96k
crs vref 0 2p

xreg en vref vclk vdd 0 vreg
vsense vclk vclkl 0

* 1.5 GHZ INPUT
* A div2_cml at 25 uA makes the 1.5 GHz input as in div_tspc. Its 3 GHz clock starts at 20 ns and
* stops at 620 ns, each within 2 ns, as when the ring starts from still and stops.
ib2 vddo ib2 25u
benv env 0 v=pwl(time, 0, 0, 20n, 0, 22n, 1, 620n, 1, 622n, 0, 1, 0)
bcp scp 0 v={vdd-0.2}+{amp}*v(env)*sin(2*pi*2*{fin}*time)
bcn scn 0 v={vdd-0.2}-{amp}*v(env)*sin(2*pi*2*{fin}*time)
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

* DIVIDE-BY-6 ON VCLK
* held in reset for the operating point, then reset from 220 to 420 ns with the input running
vrst rsts 0 pwl(0 0 5n 0 5.05n {vdd} 220n {vdd} 220.05n 0 420n 0 420.05n {vdd})
xrst rst_n rsts vddo 0 sg13g2_buf_1
xdiv inp inn fb rst_n vclkl 0 div6_tspc
cwfb fb 0 30f

* PHASE DETECTOR ON VCLK, ref at 250 MHz throughout
vrf rf 0 pulse(0 {vdd} 2n 30p 30p 1.97n 4n)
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

.control
set failed = 0
tran 5p 820n 0 5p

let tend = time[length(time) - 1]
if tend < 819e-9
  echo "vreg_step: the run stopped early"
  quit 1
end

* 4 NS MOVING AVERAGE
* One reference period, so the 250 MHz and 1.5 GHz load current drops out of vclk.
linearize v(vclk) vsense#branch v(fb)
let n = length(time)
let k = floor(4e-9/(time[1] - time[0]) + 0.5)
let cv = integ(v(vclk))
let ci = integ(vsense#branch)
let tm = (time[k,n-1] + time[0,n-1-k])/2
let span = time[k,n-1] - time[0,n-1-k]
let vavg = (cv[k,n-1] - cv[0,n-1-k])/span
let iavg = (ci[k,n-1] - ci[0,n-1-k])/span
let rise = (v(fb)[1,n-1] gt 0.5) * (v(fb)[0,n-2] le 0.5)
let trise = time[1,n-1]

* EVENTS
* Each event is judged against vclk settled at the end of its 200 ns window, averaged over 20 ns.
compose tev values 20e-9 220e-9 420e-9 620e-9 820e-9
foreach j 0 1 2 3
  if $j = 0
    set name = start
  end
  if $j = 1
    set name = reset
  end
  if $j = 2
    set name = release
  end
  if $j = 3
    set name = stop
  end
  let te = tev[$j]
  let tn = tev[$j + 1]
  let wpre = (tm gt te - 20e-9) * (tm lt te - 1e-9)
  let wpost = (tm gt tn - 22e-9) * (tm lt tn - 2e-9)
  let w = (tm gt te) * (tm lt tn - 2e-9)
  let before = mean(vavg*wpre)/mean(wpre)
  let after = mean(vavg*wpost)/mean(wpost)
  let dev = (vavg - after)*w
  let low = vecmin(dev)
  let high = vecmax(dev)
  let peak_mv = 1000*high
  if abs(low) > abs(high)
    let peak_mv = 1000*low
  end
  let devb = (vavg - before)*w
  let lowb = vecmin(devb)
  let highb = vecmax(devb)
  let from_before_mv = 1000*highb
  if abs(lowb) > abs(highb)
    let from_before_mv = 1000*lowb
  end
  let settle_ns = 1e9*(vecmax((abs(dev) gt 1e-3)*w*tm) - te)
  let shift_mv = 1000*(after - before)
  let load_before_ua = 1e6*mean(iavg*wpre)/mean(wpre)
  let load_after_ua = 1e6*mean(iavg*wpost)/mean(wpost)
  let fb_edges = length(rise)*mean(rise*(trise gt tn - 102e-9)*(trise lt tn - 2e-9))
  echo "vclk_{$name}_before_v = $&before"
  echo "vclk_{$name}_after_v = $&after"
  echo "step_{$name}_peak_mv = $&peak_mv"
  echo "step_{$name}_from_before_mv = $&from_before_mv"
  echo "step_{$name}_settle_1mv_ns = $&settle_ns"
  echo "step_{$name}_shift_mv = $&shift_mv"
  echo "load_{$name}_before_ua = $&load_before_ua"
  echo "load_{$name}_after_ua = $&load_after_ua"
  echo "fb_edges_{$name}_last_100ns = $&fb_edges"
end

* The counter must run after the start and the release, and the load must step each time.
let runs = length(rise)*mean(rise*(trise gt 118e-9)*(trise lt 218e-9))
let runs2 = length(rise)*mean(rise*(trise gt 518e-9)*(trise lt 618e-9))
if runs < 24 or runs2 < 24
  echo "vreg_step: div6_tspc does not divide after the start or the release"
  set failed = 1
end

if $failed > 0
  quit 1
end
.endc

.end
