QVCO quadrature against the trim code, middle band at mid window
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/qvco.spice
.include $ROOT/benches/qvco_neighbours.inc
.param trim=32 kick=9m

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vvt vts 0 {vdd/2}
rvt vts vtune 1k
xc2 vtune 0 cap_cmim w=14u l=14u m=1
vhi hi 0 {vdd}
rb4 hi band4 1k
rb3 0 band3 1k
rb2 0 band2 1k
rb1 0 band1 1k
rb0 0 band0 1k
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
+ ibq vdd 0 qvco
xn p1i n1i p1q n1q ibq vbvar vdd vdd 0 qvco_neighbours
ik1i n1i p1i pwl(0 {kick} 1p 0)
ik1q n1q p1q pwl(0 {kick} 1p 0)

.options method=trap reltol=1e-3
.save v(p1i) v(n1i) v(p1q) v(n1q)

.control
set num_threads=1
* The quadrature settles with a time constant of a few nanoseconds, so it is read after 11 ns.
foreach code 0 16 31 32 47 63
  alterparam trim = $code
  reset
  tran 3.3p 14n
  let vi = v(p1i) - v(n1i)
  let vq = v(p1q) - v(n1q)
  meas tran ti1 when vi=0 rise=1 td=11n > /dev/null
  meas tran ti2 when vi=0 rise=11 td=11n > /dev/null
  let period = (ti2-ti1)/10
  meas tran tq1 when vq=0 rise=1 td=$&ti1 > /dev/null
  let lag = (tq1-ti1)/period*360
  echo "q_lag_deg_trim$code = $&lag"
  destroy all
end
.endc
.end
