QVCO frequency of every band at vtune 0.6 V, and of band 13 at 0.5 and 0.7 V
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/qvco.spice
.include $ROOT/benches/qvco_neighbours.inc

.param band=0 vt=0.6 trim=32 kick=9m

* SUPPLY
vdd vdd 0 {vdd}
vmeas vdd vddq 0

* CONTROLS
vvt vts 0 {vt}
rvt vts vtune 1k
xc2 vtune 0 cap_cmim w=14u l=14u m=1
vb4 bs4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vb3 bs3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 bs2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 bs1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 bs0 0 {vdd*(floor(band/1)-2*floor(band/2))}
rb4 bs4 band4 1k
rb3 bs3 band3 1k
rb2 bs2 band2 1k
rb1 bs1 band1 1k
rb0 bs0 band0 1k
vt5 ts5 0 {vdd*(floor(trim/32)-2*floor(trim/64))}
vt4 ts4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vt3 ts3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt2 ts2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt1 ts1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 ts0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
rt5 ts5 trim5 1k
rt4 ts4 trim4 1k
rt3 ts3 trim3 1k
rt2 ts2 trim2 1k
rt1 ts1 trim1 1k
rt0 ts0 trim0 1k

* QVCO AND ITS NEIGHBOURS
xq p1i n1i p1q n1q vtune vbvar band4 band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+ ibq vddq 0 qvco
xn p1i n1i p1q n1q ibq vbvar vdd vdd 0 qvco_neighbours

* OSCILLATING START
* An .ic across a coil would make the operating point drive V/R through it, so each primary
* instead carries a current in the operating point that is released in the first picosecond.
* The coils keep it, and the ring starts near its steady amplitude with I leading Q.
ik1i n1i p1i pwl(0 {kick} 1p 0)
ik1q n1q p1q pwl(0 {kick} 1p 0)

.options method=trap reltol=1e-3
.save v(p1i) v(n1i)

.control
set num_threads=1

* Each point as in the tune bench: 1.6 ns to settle, then 9 periods counted. A point whose
* crossings are not found prints no figure.
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam band = $b
  alterparam vt = 0.6
  set name = freq_ghz_band$b
  reset
  tran 3.3p 3.6n
  let vd = v(p1i) - v(n1i)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=1.6n > /dev/null
  meas tran tb when vd=0 rise=10 td=1.6n > /dev/null
  if ta > 0
    if tb > ta
      let fghz = 9/(tb-ta)/1e9
      echo "$name = $&fghz"
    end
  end
  destroy all
end

foreach v 0.5 0.7
  alterparam band = 13
  alterparam vt = $v
  if $v = 0.5
    set name = freq_ghz_band13_at_0v5
  else
    set name = freq_ghz_band13_at_0v7
  end
  reset
  tran 3.3p 3.6n
  let vd = v(p1i) - v(n1i)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=1.6n > /dev/null
  meas tran tb when vd=0 rise=10 td=1.6n > /dev/null
  if ta > 0
    if tb > ta
      let fghz = 9/(tb-ta)/1e9
      echo "$name = $&fghz"
    end
  end
  destroy all
end
.endc
.end
