QVCO pushing: frequency at the two supply limits with vtune and the references held
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/qvco.spice
.include $ROOT/benches/qvco_neighbours.inc
.param kick=9m vsup=1.2

* SUPPLY AND CONTROLS
* Middle band, vtune held at 0.6 V, trim at mid; the control levels follow the supply.
vdd vdd 0 {vsup}
vvt vts 0 0.6
rvt vts vtune 1k
xc2 vtune 0 cap_cmim w=14u l=14u m=1
rb4 vdd band4 1k
rb3 0 band3 1k
rb2 0 band2 1k
rb1 0 band1 1k
rb0 0 band0 1k
rt5 vdd trim5 1k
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
alterparam vsup = 1.14
reset
tran 3.3p 4.6n
let vd = v(p1i) - v(n1i)
meas tran ta when vd=0 rise=1 td=2.2n > /dev/null
meas tran tb when vd=0 rise=12 td=2.2n > /dev/null
let fghz = 11/(tb-ta)/1e9
echo "freq_ghz_at_1v14 = $&fghz"
set f1v14 = "$&fghz"
destroy all

alterparam vsup = 1.2
reset
tran 3.3p 4.6n
let vd = v(p1i) - v(n1i)
meas tran ta when vd=0 rise=1 td=2.2n > /dev/null
meas tran tb when vd=0 rise=12 td=2.2n > /dev/null
let fghz = 11/(tb-ta)/1e9
echo "freq_ghz_at_1v20 = $&fghz"
set f1v20 = "$&fghz"
destroy all

alterparam vsup = 1.26
reset
tran 3.3p 4.6n
let vd = v(p1i) - v(n1i)
meas tran ta when vd=0 rise=1 td=2.2n > /dev/null
meas tran tb when vd=0 rise=12 td=2.2n > /dev/null
let fghz = 11/(tb-ta)/1e9
echo "freq_ghz_at_1v26 = $&fghz"
set f1v26 = "$&fghz"
destroy all

* Every point starts alike, so the slow settling of the bias nodes cancels in the difference.
let pushing = ($f1v26 - $f1v14)/0.12*1e3
echo "pushing_mhz_per_v = $&pushing"
.endc
.end
