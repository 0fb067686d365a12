QVCO capacitance seen from vtune, at rest and while oscillating
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/qvco.spice
.include $ROOT/benches/qvco_neighbours.inc
.param kick=9m slope=0

* SUPPLY AND CONTROLS
* Middle band, trim at mid. vtune is driven straight from the source, whose current is read.
* slope ramps it from 0.6 V at 2 ns, in volts per nanosecond.
vdd vdd 0 {vdd}
vvt vtune 0 dc 0.6 ac 1 pwl(0 0.6 2n 0.6 5n {0.6+3*slope})
vhi hi 0 {vdd}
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

* QVCO AND ITS NEIGHBOURS
xq p1i n1i p1q n1q vtune vbvar band4 band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+ ibq vdd 0 qvco
xn p1i n1i p1q n1q ibq vbvar vdd vdd 0 qvco_neighbours
ik1i n1i p1i pwl(0 {kick} 1p 0)
ik1q n1q p1q pwl(0 {kick} 1p 0)

.options method=trap reltol=1e-4
.save v(p1i) v(n1i) i(vvt)

.control
set num_threads=1

* at rest, small signal at 1 MHz
ac lin 1 1e6 1e6
let cpf = imag(-i(vvt))/(2*pi*1e6)*1e12
echo "vtune_cap_rest_pf = $&cpf"
destroy all

* oscillating: the extra source current of a 20 mV/ns ramp, against the same run without it
tran 3.3p 5n
meas tran iflat avg i(vvt) from=3n to=5n > /dev/null
set iflat = "$&iflat"
destroy all
alterparam slope = 0.02
reset
tran 3.3p 5n
meas tran iramp avg i(vvt) from=3n to=5n > /dev/null
let cosc = -(iramp - $iflat)/0.02e9*1e12
echo "vtune_cap_oscillating_pf = $&cosc"
.endc
.end
