Kisqua div6_tspc: start-up, delay and supply sensitivity at 1.5 GHz
.param fin=1.5e9 amp=0.2 vclk=1.0 trst=6n tspan=14n
.csparam fin={fin}
.csparam vsup={vdd}
.csparam tspan={tspan}

* SUPPLIES
vlog vlog 0 {vdd}
vclk vclk 0 {vclk}

* 1.5 GHZ CML INPUT from a div2_cml at 25 uA, clocked at 3 GHz through the first divider's 1 k load
vdd2 vdd2 0 {vdd}
ib2 vdd2 ib2 25u
vcp scp 0 sin({vdd-0.2} {amp} {2*fin})
vcn scn 0 sin({vdd-0.2} {-amp} {2*fin})
rcp scp ckp 1k
rcn scn ckn 1k
ccp ckp 0 5f
ccn ckn 0 5f
xd2 ckp ckn o2p o2n ib2 vdd2 0 div2_cml
r2p o2p inp 10
r2n o2n inn 10
cwp inp 0 8f
cwn inn 0 8f

* A perfectly balanced latch pair is a valid DC solution, so one latch output starts displaced
.ic v(xd2.mp)={vdd-0.3}

xd6 inp inn fb rst_n vclk 0 div6_tspc

* FB LOAD, the phase detector clock pin with 20 fF of wire and 10 fF of counter input
xpfd pq pqn fb vclk vclk vclk 0 sg13g2_dfrbp_1
cfbw fb 0 30f

* RESET FROM THE LOGIC, a kit buffer on vdd
vrs rsrc 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
xrs rst_n rsrc vlog 0 sg13g2_buf_1

.control
set num_threads=1
option method=trap
let tstep = 1/fin/200
let half = vsup/2
let vreg = 1.0
let mid = vreg/2

* NORMAL RUN, reset released at 6 ns
let tstop = 6n + tspan
tran $&tstep $&tstop 0 $&tstep
let n = length(time)
let tt = time[1,n-1]
let fbup = ((v(fb)[1,n-1] gt mid) - (v(fb)[0,n-2] gt mid)) gt 0.5
let inup = ((v(inp)[1,n-1] gt v(inn)[1,n-1]) - (v(inp)[0,n-2] gt v(inn)[0,n-2])) gt 0.5
meas tran trstx when v(rst_n)=$&half rise=1 > /dev/null
* counted from time zero, so an edge while the counter settles from the operating point counts
let fb_edges_in_reset = mean(fbup * (tt lt trstx)) * length(tt)
let fb_edges_after_reset = mean(fbup * (tt gt trstx)) * length(tt)
echo "fb_edges_in_reset = $&fb_edges_in_reset"
echo "fb_edges_after_reset = $&fb_edges_after_reset"
let tpre = trstx - 0.1n
meas tran r1 find v(xd6.q1) at=$&tpre > /dev/null
meas tran r2 find v(xd6.q2b) at=$&tpre > /dev/null
meas tran r3 find v(fb) at=$&tpre > /dev/null
let reset_state = 100 * (r1 gt mid) + 10 * (r2 lt mid) + (r3 gt mid)
echo "reset_state = $&reset_state"
meas tran fbmax max v(fb) from=0 to=$&trstx > /dev/null
let fb_max_in_reset_v = fbmax
echo "fb_max_in_reset_v = $&fb_max_in_reset_v"
if fb_edges_after_reset > 2.5
  meas tran tfa when v(fb)=$&mid rise=1 from=$&trstx > /dev/null
  meas tran tfb when v(fb)=$&mid rise=3 from=$&trstx > /dev/null
  let w = (tt gt tfa) * (tt le tfb)
  let input_cycles_per_2_fb = mean(inup * w) * length(w)
  echo "input_cycles_per_2_fb = $&input_cycles_per_2_fb"
  meas tran ivclk avg i(vclk) from=$&tfa to=$&tfb > /dev/null
  let power_mw = -ivclk * vreg * 1e3
  echo "power_mw = $&power_mw"
  meas tran fbhigh avg v(fb) from=$&tfa to=$&tfb > /dev/null
  let fb_duty_pct = 100 * fbhigh / vreg
  echo "fb_duty_pct = $&fb_duty_pct"
  meas tran fbr1 when v(fb)=0.2 rise=2 from=$&trstx > /dev/null
  meas tran fbr2 when v(fb)=0.8 rise=1 from=$&fbr1 > /dev/null
  let fb_rise_ps = (fbr2 - fbr1) * 1e12
  echo "fb_rise_ps = $&fb_rise_ps"
else
  echo "input_cycles_per_2_fb = 0"
end

* START-UP, reset released at six phases of the input period
set kmin = 100
set kmax = 0
foreach j 0 1 2 3 4 5
  let tr = 6n + $j / 6 / fin
  alterparam trst = $&tr
  reset
  tran $&tstep $&tstop 0 $&tstep
  let n = length(time)
  let tt = time[1,n-1]
  let fbup = ((v(fb)[1,n-1] gt mid) - (v(fb)[0,n-2] gt mid)) gt 0.5
  let inup = ((v(inp)[1,n-1] gt v(inn)[1,n-1]) - (v(inp)[0,n-2] gt v(inn)[0,n-2])) gt 0.5
  meas tran trstx when v(rst_n)=$&half rise=1 > /dev/null
  let k = 0
  if mean(fbup * (tt gt trstx)) * length(tt) > 0.5
* trace the first fb edge back through the counter clock to the input edge that made it
    meas tran tf1 when v(fb)=$&mid rise=1 from=$&trstx > /dev/null
    meas tran tc1 when v(xd6.clk)=$&mid rise=last to=$&tf1 > /dev/null
    meas tran td1 when v(inp)=v(inn) rise=last to=$&tc1 > /dev/null
    let k = mean(inup * (tt gt trstx) * (tt lt td1 + 0.5 / fin)) * length(tt)
  end
  if k < $kmin
    set kmin = "$&k"
  end
  if k > $kmax
    set kmax = "$&k"
  end
end
echo "fb_first_edge_cycles_min = $kmin"
echo "fb_first_edge_cycles_max = $kmax"
alterparam trst = 6n
reset

* DELAY, input edge to fb edge at three vclk values
* values made before a tran stay with the previous plot, so each is made again after it
foreach j 0 1 2
  let vc = 0.975 + 0.025 * $j
  alterparam vclk = $&vc
  reset
  tran $&tstep $&tstop 0 $&tstep
  let vc = 0.975 + 0.025 * $j
  let mid = vc / 2
  let n = length(time)
  let tt = time[1,n-1]
  let fbup = ((v(fb)[1,n-1] gt mid) - (v(fb)[0,n-2] gt mid)) gt 0.5
  let dl = -1
  if mean(fbup * (tt gt 6n)) * length(tt) > 1.5
    meas tran tfx when v(fb)=$&mid rise=2 from=6n > /dev/null
    meas tran tcx when v(xd6.clk)=$&mid rise=last to=$&tfx > /dev/null
    meas tran tdx when v(inp)=v(inn) rise=last to=$&tcx > /dev/null
    let dl = (tfx - tdx) * 1e12
  end
  set delay$j = "$&dl"
end
* a run without fb edges prints no delay figures
if ($delay0 > 0) * ($delay1 > 0) * ($delay2 > 0)
  let delay_ps = $delay1
  let delay_vclk_ps_per_v = ($delay2 - $delay0) / 0.05
  echo "delay_ps = $&delay_ps"
  echo "delay_vclk_ps_per_v = $&delay_vclk_ps_per_v"
end
alterparam vclk = 1.0

* RANGE, division by six with the driving divider at twice the input frequency
set range_low = 0
set range_high = 0
foreach f 1200 1300 1400 1500 1550 1600 1650 1700 1800 1900
  let fhz = $f * 1e6
  alterparam fin = $&fhz
  reset
  tran $&tstep 24n 0 $&tstep
  let fhz = $f * 1e6
  let n = length(time)
  let tt = time[1,n-1]
  let fbup = ((v(fb)[1,n-1] gt mid) - (v(fb)[0,n-2] gt mid)) gt 0.5
  let inup = ((v(inp)[1,n-1] gt v(inn)[1,n-1]) - (v(inp)[0,n-2] gt v(inn)[0,n-2])) gt 0.5
  let ok = 0
  if mean(fbup * (tt gt 7n)) * length(tt) > 2.5
    meas tran ta when v(fb)=$&mid rise=1 from=7n > /dev/null
    meas tran tb when v(fb)=$&mid rise=3 from=7n > /dev/null
    let cnt = mean(inup * (tt gt ta) * (tt le tb)) * length(tt)
    let ok = (abs(cnt - 12) lt 0.5) * (abs((tb - ta) * fhz - 12) lt 0.1)
  end
  if ok
    if $range_low < 1
      set range_low = $f
    end
    set range_high = $f
  end
end
echo "range_low_mhz = $range_low"
echo "range_high_mhz = $range_high"

.endc
.end

