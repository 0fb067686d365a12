Kisqua QVCO common mode: a kick on both tanks, a kick on one stage's taps, and power-up
.include $ROOT/spice/transformer.spice
.include $ROOT/benches/qvco_neighbours.inc

* run 1: kick on both tanks; run 2: kick on the taps of stage I; run 3: supply ramp
* The post reads the last 32 ns of each run, so the kick runs last 60 ns and the ramp 100 ns.
.param both=1 one=0 ramp=0 tramp=1n kick=9m
.param vup={vdd*(1-ramp)}

* SUPPLY AND CONTROLS
* Middle band, mid window and trim at mid. Every level rises with the supply in run 3.
vdd vdd 0 pwl(0 {vup} {tramp} {vdd})
vmeas vdd vddq 0
vvt vts 0 pwl(0 {vup/2} {tramp} {vdd/2})
rvt vts vtune 1k
xc2 vtune 0 cap_cmim w=14u l=14u m=1
vhi hi 0 pwl(0 {vup} {tramp} {vdd})
rb4 hi band4 1k
rb3 0 band3 1k
rb2 0 band2 1k
rb1 0 band1 1k
rb0 0 band0 1k
rt5 hi trim5 1k
rt4 0 trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* QVCO
* The cell is built here from its parts, as in spice/qvco.spice, so the taps can be reached.
xcore p1i n1i p1q n1q p2i n2i p2q n2q vtune vbvar band4 band3 band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0 vddq 0 qvco_core
xfeed ct1i ct1q ct2i ct2q ibq vddq 0 qvco_feed
xti p1i n1i ct1i p2i n2i ct2i transformer coupling={0.15*coupling_scale} mismatch={coil_mismatch}
xtq p1q n1q ct1q p2q n2q ct2q transformer coupling={0.15*coupling_scale} mismatch=0

* NEIGHBOURS
* Bias, vreg, both clock buffers with their loads and the divider taps. en rises with the supply.
xn p1i n1i p1q n1q ibq vbvar vdd vdd 0 qvco_neighbours

* STIMULI
* Runs 1 and 2 start oscillating from currents released at t = 0, as in the tune bench.
ik1i n1i p1i pwl(0 {kick*(1-ramp)} 1p 0)
ik1q n1q p1q pwl(0 {kick*(1-ramp)} 1p 0)
* Common-mode kick at 3 ns: 30 fC into each primary node, about 0.2 V of common mode.
ikp1i 0 p1i pulse(0 {1m*both} 3n 10p 10p 30p 1)
ikn1i 0 n1i pulse(0 {1m*both} 3n 10p 10p 30p 1)
ikp1q 0 p1q pulse(0 {1m*both} 3n 10p 10p 30p 1)
ikn1q 0 n1q pulse(0 {1m*both} 3n 10p 10p 30p 1)
* Tap kick at 3 ns on stage I only: 0.5 pC into ct1i and 50 fC into ct2i.
ikt1 0 ct1i pulse(0 {5m*one} 3n 10p 10p 100p 1)
ikt2 0 ct2i pulse(0 {0.5m*one} 3n 10p 10p 100p 1)
* Run 3: 1 % of the source current added to one tap stands for the PMOS mismatch, and
* 10 fC differential seeds every 10 ns up to 32 ns stand for the noise that starts a real ring.
imismatch vdd ct1i pwl(0 0 {tramp} {40u*ramp})
iseed n1i p1i pwl(0 0 2n 0 2.01n {100u*ramp} 2.1n {100u*ramp} 2.11n 0
+ 12n 0 12.01n {100u*ramp} 12.1n {100u*ramp} 12.11n 0 22n 0 22.01n {100u*ramp} 22.1n {100u*ramp}
+ 22.11n 0 32n 0 32.01n {100u*ramp} 32.1n {100u*ramp} 32.11n 0)

.options method=trap reltol=1e-3
.save v(p1i) v(n1i) v(p1q) v(n1q) v(p2i) v(n2i) v(p2q) v(n2q) v(ct1i) v(ct1q) i(vmeas)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alterparam both = 1
alterparam one = 0
alterparam ramp = 0
reset
tran 3.3p 60n
let p1i = v(p1i)
let n1i = v(n1i)
let p1q = v(p1q)
let n1q = v(n1q)
let p2i = v(p2i)
let n2i = v(n2i)
let p2q = v(p2q)
let n2q = v(n2q)
let ct1i = v(ct1i)
let ct1q = v(ct1q)
wrdata cm_kick_both.txt p1i n1i p1q n1q p2i n2i p2q n2q ct1i ct1q
destroy all

alterparam both = 0
alterparam one = 1
alterparam ramp = 0
reset
tran 3.3p 60n
let p1i = v(p1i)
let n1i = v(n1i)
let p1q = v(p1q)
let n1q = v(n1q)
let p2i = v(p2i)
let n2i = v(n2i)
let p2q = v(p2q)
let n2q = v(n2q)
let ct1i = v(ct1i)
let ct1q = v(ct1q)
wrdata cm_kick_one.txt p1i n1i p1q n1q p2i n2i p2q n2q ct1i ct1q
destroy all

alterparam both = 0
alterparam one = 0
alterparam ramp = 1
reset
tran 3.3p 100n
let p1i = v(p1i)
let n1i = v(n1i)
let p1q = v(p1q)
let n1q = v(n1q)
let p2i = v(p2i)
let n2i = v(n2i)
let p2q = v(p2q)
let n2q = v(n2q)
let ct1i = v(ct1i)
let ct1q = v(ct1q)
wrdata cm_ramp.txt p1i n1i p1q n1q p2i n2i p2q n2q ct1i ct1q
.endc
.end
