Kisqua QVCO settling after an oscillating start, with the bias block and its real loads
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/qvco.spice

.param band=16 kick=9m

* SUPPLY
vdd vdd 0 {vdd}

* TUNING VOLTAGE
* Held mid-window by a stiff source, so only vbvar and the tank's own nodes move the frequency.
vvt vts 0 {vdd/2}
rvt vts vtune 10

* CODES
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
rt5 vdd trim5 1k
rt4 0 trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* QVCO
xq p1i n1i p1q n1q vtune vbvar band4 band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+ ibq vdd 0 qvco

* BIAS
* The currents of the second divider, the pump and the monitor are sunk straight into vss.
xbias vdd ibq ib_bufi ib_bufq ib_div1 0 ib_dummy 0 0 vbvar vbcm vref vdd 0 bias

* CLOCK BUFFERS
xbufi p1i n1i i_p i_n tapip tapin ib_bufi vbcm vdd 0 clkbuf
xbufq p1q n1q q_p q_n tapqp tapqn ib_bufq vbcm vdd 0 clkbuf
xcip i_p 0 cap_cmim w=10u l=10u m=1
xcin i_n 0 cap_cmim w=10u l=10u m=1
xcqp q_p 0 cap_cmim w=10u l=10u m=1
xcqn q_n 0 cap_cmim w=10u l=10u m=1
xdivi tapip tapin divip divin ib_div1 vdd 0 div2_cml
xcdummyp tapqp 0 cap_cmim w=4.8u l=4.8u m=1
xcdummyn tapqn 0 cap_cmim w=4.8u l=4.8u m=1

* OSCILLATING START
* Each primary carries a current in the operating point that is released in the first picosecond,
* as in the loop bench, so the ring starts from the still ring's bias.
ik1i n1i p1i pwl(0 {kick} 1p 0)
ik1q n1q p1q pwl(0 {kick} 1p 0)

.options method=trap
.save v(p1i) v(n1i) v(vbvar)

.control
set num_threads=1
set numdgt=9
tran 3.333p 60n 0 3.333p
let vd = v(p1i) - v(n1i)
meas tran vbvar_still find v(vbvar) at=0

* WINDOWS
* Each frequency counts 55 periods from the first rising zero crossing in its 10 ns window, and
* each figure is named by the window's start.
let freq_mhz = vector(6)
let vbvar_v = vector(6)
let w = 0
while w < 6
  let t0 = w*10n
  let t1 = t0 + 10n
  let ta = -1
  let tb = -1
  let vavg = -1
  meas tran ta when vd=0 rise=1 td=$&t0
  meas tran tb when vd=0 rise=56 td=$&t0
  meas tran vavg avg v(vbvar) from=$&t0 to=$&t1
  if ta <= t0 or tb <= ta or vavg < 0
    echo "qvco_settle: no frequency or vbvar reading in window $&w"
    quit 1
  end
  let freq_mhz[w] = 55/(tb - ta)/1e6
  let vbvar_v[w] = vavg
  let w = w + 1
end
let freq_0ns_mhz = freq_mhz[0]
let freq_10ns_mhz = freq_mhz[1]
let freq_20ns_mhz = freq_mhz[2]
let freq_30ns_mhz = freq_mhz[3]
let freq_40ns_mhz = freq_mhz[4]
let freq_50ns_mhz = freq_mhz[5]
let vbvar_0ns_v = vbvar_v[0]
let vbvar_10ns_v = vbvar_v[1]
let vbvar_20ns_v = vbvar_v[2]
let vbvar_30ns_v = vbvar_v[3]
let vbvar_40ns_v = vbvar_v[4]
let vbvar_50ns_v = vbvar_v[5]
print freq_0ns_mhz freq_10ns_mhz freq_20ns_mhz freq_30ns_mhz freq_40ns_mhz freq_50ns_mhz
print vbvar_0ns_v vbvar_10ns_v vbvar_20ns_v vbvar_30ns_v vbvar_40ns_v vbvar_50ns_v

* FIGURES
let freq_ghz = freq_mhz[5]/1e3
let settle_mhz = freq_mhz[5] - freq_mhz[2]
let vbvar_settle_mv = (vbvar_v[5] - vbvar_v[2])*1e3
let vbvar_still_v = vbvar_still
let vbvar_running_v = vbvar_v[5]
let vbvar_start_mv = (vbvar_v[5] - vbvar_still)*1e3
print freq_ghz settle_mhz vbvar_settle_mv vbvar_still_v vbvar_running_v vbvar_start_mv
.endc
.end
