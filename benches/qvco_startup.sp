QVCO small-signal loop gain with the ring opened at the gates of pair I
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/qvco.spice
.include $ROOT/benches/qvco_neighbours.inc
.param band=0 vk=0 trim=32

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vvt vtune 0 {0.3+vk*(vdd-0.6)/4}
vb4 band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vb3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 band0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vt5 trim5 0 {vdd*(floor(trim/32)-2*floor(trim/64))}
vt4 trim4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vt3 trim3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 trim0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}

* NEIGHBOURS
xn p1i n1i p1q n1q ibf vbvar vdd vdd 0 qvco_neighbours

* OPENED RING
* The core's secondary-Q ports are driven at the tap voltage of pair I, which is where the
* centre-tap resistor holds them in the closed ring, plus the differential test signal.
* Transformer Q's secondary loads a second core instead, whose 2q winding and pair-I gates
* stand for the ones that were cut off.
xcore p1i n1i p1q n1q p2i n2i p2qd n2qd vtune vbvar band4 band3 band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 qvco_core
xfeed ct1i ct1q ct2i ct2q ibf vdd 0 qvco_feed
xti p1i n1i ct1i p2i n2i ct2i transformer coupling={0.15*coupling_scale} mismatch={coil_mismatch}
xtq p1q n1q ct1q p2q n2q ct2q transformer coupling={0.15*coupling_scale} mismatch=0
ebp bp 0 ct1i 0 1
vip p2qd bp dc 0 ac 0.5
vin n2qd bp dc 0 ac -0.5
xdummy bp bp bp bp bp bp p2q n2q vtune vbvar band4 band3 band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 qvco_core

.control
set num_threads=1

* lowest band at the top of the window, then highest band at the bottom
* The ring runs where the opened loop's phase falls through zero, so the first falling zero of
* its imaginary part is taken. A rising one can sit below it where the two coupled-resonator
* modes split, and is not a running point.
alterparam band = 31
alterparam vk = 4
reset
ac lin 801 4.5e9 7.5e9
let t = (v(p2q)-v(n2q))/(v(p2qd)-v(n2qd))
let imt = imag(t)
let tmag = mag(t)
meas ac fosc when imt=0 fall=1 > /dev/null
meas ac gloop find tmag at=fosc > /dev/null
let fosc_ghz = fosc/1e9
echo "loop_gain_low_band = $&gloop"
echo "loop_freq_low_band_ghz = $&fosc_ghz"
destroy all

alterparam band = 0
alterparam vk = 0
reset
ac lin 801 4.5e9 7.5e9
let t = (v(p2q)-v(n2q))/(v(p2qd)-v(n2qd))
let imt = imag(t)
let tmag = mag(t)
meas ac fosc when imt=0 fall=1 > /dev/null
meas ac gloop find tmag at=fosc > /dev/null
let fosc_ghz = fosc/1e9
echo "loop_gain_high_band = $&gloop"
echo "loop_freq_high_band_ghz = $&fosc_ghz"
destroy all

.endc
.end
