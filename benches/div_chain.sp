Kisqua feedback divider chain from 6 GHz to fb
.param fin=6e9 amp=0.175 vclk=1.0 trst=8n tspan=52n
.csparam fin={fin}
.csparam vsup={vdd}
.csparam vreg={vclk}
.csparam trst={trst}
.csparam tspan={tspan}

* SUPPLIES, one source per cell for its power
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vlog vlog 0 {vdd}
vclk vclk 0 {vclk}
ib1 vdd1 ib1 50u
ib2 vdd2 ib2 25u
ib3 vdd3 ib3 50u

* 6 GHZ CLOCK TAPS, 150 ohm per side, I for the chain and Q for the dummy
vip sip 0 sin({vdd-0.2} {amp} {fin})
vin sin 0 sin({vdd-0.2} {-amp} {fin})
rip sip ckp 150
rin sin ckn 150
vqp sqp 0 sin({vdd-0.2} {amp} {fin} 0 0 90)
vqn sqn 0 sin({vdd-0.2} {-amp} {fin} 0 0 90)
rqp sqp cqp 150
rqn sqn cqn 150

* DIVIDERS
xd1 ckp ckn o1p o1n ib1 vdd1 0 div2_cml
xd2 w1p w1n o2p o2n ib2 vdd2 0 div2_cml
xd3 cqp cqn o3p o3n ib3 vdd3 0 div2_cml
xd6 w2p w2n fb rst_n vclk 0 div6_tspc

* ROUTES BETWEEN CELLS
* 30 um between the CML dividers and 50 um into div6_tspc, as 0.15 fF/um and 10 ohm
r1p o1p w1p 10
r1n o1n w1n 10
c1p w1p 0 5f
c1n w1n 0 5f
r2p o2p w2p 10
r2n o2n w2n 10
c2p w2p 0 8f
c2n w2n 0 8f

* FB LOAD, the phase detector clock pin with 20 fF of wire and 10 fF of counter input
xpfd pq pqn fb vclk vclk vclk 0 sg13g2_dfrbp_1
cfbw fb 0 30f

* RESET FROM THE LOGIC, a kit buffer on vdd
vrs rsrc 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
xrs rst_n rsrc vlog 0 sg13g2_buf_1

* A perfectly balanced latch pair is a valid DC solution, so one output of each divider starts displaced
.ic v(xd1.mp)={vdd-0.3} v(xd2.mp)={vdd-0.3} v(xd3.mp)={vdd-0.3}

.control
set num_threads=1
option method=trap
let tstep = 1/fin/50
let tstop = trst + tspan
tran $&tstep $&tstop 0 $&tstep

* CROSSING COUNTS
let n = length(time)
let tt = time[1,n-1]
let fbmid = vreg/2
let fbhi = v(fb) gt fbmid
let fbup = (fbhi[1,n-1] - fbhi[0,n-2]) gt 0.5
let inhi = (v(ckp) - v(ckn)) gt 0
let inup = (inhi[1,n-1] - inhi[0,n-2]) gt 0.5
let d6hi = (v(w2p) - v(w2n)) gt 0
let d6up = (d6hi[1,n-1] - d6hi[0,n-2]) gt 0.5
let half = vsup/2
meas tran trstx when v(rst_n)=$&half rise=1 > /dev/null
let w = (tt gt trstx - 1.5n) * (tt lt trstx)
let fb_edges_in_reset = mean(fbup * w) * length(w)
echo "fb_edges_in_reset = $&fb_edges_in_reset"

* START-UP AFTER RESET
let fbafter = mean(fbup * (tt gt trstx)) * length(tt)
if fbafter > 11.5
  meas tran tfb1 when v(fb)=$&fbmid rise=1 from=$&trstx > /dev/null
* trace the first fb edge back through the counter clock to the input edges that made it
  meas tran tcb1 when v(xd6.clk)=$&fbmid rise=last to=$&tfb1 > /dev/null
  meas tran tdb1 when v(w2p)=v(w2n) rise=last to=$&tcb1 > /dev/null
  let w = (tt gt trstx) * (tt lt tdb1 + 0.5 * 4 / fin)
  let fb_first_edge_cycles = mean(d6up * w) * length(w)
  let fb_first_edge_delay_ns = (tfb1 - trstx) * 1e9
  echo "fb_first_edge_cycles = $&fb_first_edge_cycles"
  echo "fb_first_edge_delay_ns = $&fb_first_edge_delay_ns"

* DIVISION, ten fb periods from the second edge after reset
  meas tran tfa when v(fb)=$&fbmid rise=2 from=$&trstx > /dev/null
  meas tran tfb when v(fb)=$&fbmid rise=12 from=$&trstx > /dev/null
  let w = (tt gt tfa) * (tt le tfb)
  let input_cycles_per_10_fb = mean(inup * w) * length(w)
  let div6_cycles_per_10_fb = mean(d6up * w) * length(w)
  let division_ratio = (tfb - tfa) * fin / 10
  echo "input_cycles_per_10_fb = $&input_cycles_per_10_fb"
  echo "div6_cycles_per_10_fb = $&div6_cycles_per_10_fb"
  echo "division_ratio = $&division_ratio"
  let pmin = 1e3
  let pmax = 0
  let k = 2
  while k < 12
    let k1 = k + 1
    meas tran ta when v(fb)=$&fbmid rise=$&k from=$&trstx > /dev/null
    meas tran tb when v(fb)=$&fbmid rise=$&k1 from=$&trstx > /dev/null
    let p = (tb - ta) * fin
    if p < pmin
      let pmin = p
    end
    if p > pmax
      let pmax = p
    end
    let k = k + 1
  end
  echo "fb_period_min_cycles = $&pmin"
  echo "fb_period_max_cycles = $&pmax"
  meas tran fbhigh avg v(fb) from=$&tfa to=$&tfb > /dev/null
  let fb_duty_pct = 100 * fbhigh / vreg
  echo "fb_duty_pct = $&fb_duty_pct"

* DELAY, div6_tspc input edge to fb edge
* The latency is longer than one input period, so the edge is traced back through the counter clock
  meas tran tfx when v(fb)=$&fbmid rise=10 from=$&trstx > /dev/null
  meas tran tcx when v(xd6.clk)=$&fbmid rise=last to=$&tfx > /dev/null
  meas tran tdx when v(w2p)=v(w2n) rise=last to=$&tcx > /dev/null
  let div6_delay_ps = (tfx - tdx) * 1e12
  echo "div6_delay_ps = $&div6_delay_ps"

* POWER over ten fb periods, each CML cell with its own reference current
  meas tran i1 avg i(vdd1) from=$&tfa to=$&tfb > /dev/null
  meas tran i2 avg i(vdd2) from=$&tfa to=$&tfb > /dev/null
  meas tran i3 avg i(vdd3) from=$&tfa to=$&tfb > /dev/null
  meas tran i6 avg i(vclk) from=$&tfa to=$&tfb > /dev/null
  let power_div2_first_mw = -i1 * vsup * 1e3
  let power_div2_second_mw = -i2 * vsup * 1e3
  let power_div2_dummy_mw = -i3 * vsup * 1e3
  let power_div6_mw = -i6 * vreg * 1e3
  echo "power_div2_first_mw = $&power_div2_first_mw"
  echo "power_div2_second_mw = $&power_div2_second_mw"
  echo "power_div2_dummy_mw = $&power_div2_dummy_mw"
  echo "power_div6_mw = $&power_div6_mw"

* LEVELS between the cells
  meas tran o1max max v(o1p) from=$&tfa to=$&tfb > /dev/null
  meas tran o1min min v(o1p) from=$&tfa to=$&tfb > /dev/null
  meas tran o2max max v(w2p) from=$&tfa to=$&tfb > /dev/null
  meas tran o2min min v(w2p) from=$&tfa to=$&tfb > /dev/null
  let swing_div2_first_v = o1max - o1min
  let swing_div2_second_v = o2max - o2min
  let level_div2_second_high_v = o2max
  echo "swing_div2_first_v = $&swing_div2_first_v"
  echo "swing_div2_second_v = $&swing_div2_second_v"
  echo "level_div2_second_high_v = $&level_div2_second_high_v"
else
  echo "fb_edges_after_reset = $&fbafter"
  echo "division_ratio = 0"
end
.endc
.end
