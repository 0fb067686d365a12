QVCO frequency drift over temperature at a fixed band and tuning voltage
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/qvco.spice
.include $ROOT/benches/qvco_neighbours.inc
.param kick=9m

* SUPPLY AND CONTROLS
* Middle band, vtune held at 0.6 V, trim at mid.
vdd vdd 0 {vdd}
vvt vts 0 0.6
rvt vts vtune 1k
xc2 vtune 0 cap_cmim w=14u l=14u m=1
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

.options method=trap reltol=1e-3
.save v(p1i) v(n1i)

.control
set num_threads=1
* The netlist's .temp comes back with every reset, so the temperature is set after it.
reset
option temp=-40
tran 3.3p 4.6n
let vd = v(p1i) - v(n1i)
meas tran ta when vd=0 rise=1 td=2.2n > /dev/null
meas tran tb when vd=0 rise=12 td=2.2n > /dev/null
let fghz = 11/(tb-ta)/1e9
echo "freq_ghz_at_m40c = $&fghz"
set fm40 = "$&fghz"
destroy all

reset
option temp=27
tran 3.3p 4.6n
let vd = v(p1i) - v(n1i)
meas tran ta when vd=0 rise=1 td=2.2n > /dev/null
meas tran tb when vd=0 rise=12 td=2.2n > /dev/null
let fghz = 11/(tb-ta)/1e9
echo "freq_ghz_at_27c = $&fghz"
set f27 = "$&fghz"
destroy all

reset
option temp=125
tran 3.3p 4.6n
let vd = v(p1i) - v(n1i)
meas tran ta when vd=0 rise=1 td=2.2n > /dev/null
meas tran tb when vd=0 rise=12 td=2.2n > /dev/null
let fghz = 11/(tb-ta)/1e9
echo "freq_ghz_at_125c = $&fghz"
set f125 = "$&fghz"
destroy all

let drift = ($f125 - $fm40)*1e3
echo "drift_mhz = $&drift"
.endc
.end
