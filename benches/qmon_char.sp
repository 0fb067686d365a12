qmon_char: sign of the quadrature reading for a known skew on Q

.param t6=166.667p deg={t6/360} tedge=30p tref={24*t6}
.csparam vddc={vdd}

* SUPPLIES
vsup vdd 0 {vdd}

* REFERENCE CLOCK, 250 MHz through a kit buffer
vref refsrc 0 pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
rref refsrc refin 100
xrefbuf clk refin vdd 0 sg13g2_buf_4
Cwclk clk 0 10f

* CONTROLS, static levels on vdd through 100 ohm
ven ensrc 0 pwl(0 0 25n 0 {25n+tedge} {vdd})
ren ensrc en 100
cen en 0 0.3p
vchop chopsrc 0 dc 0
rchop chopsrc chop 100
cchop chop 0 0.3p

* MONITORS
* The phases are CMOS on vdd, as clkbuf drives them. Each one is driven by two
* sg13g2_inv_16 in parallel, because one does not reach full swing into 150 fF
* at 6 GHz.

* +2 degrees on Q
vipp sipp 0 pulse({vdd} 0 {100p} {tedge} {tedge} {t6/2-tedge} {t6})
ripp sipp gipp 100
xipp0 i_p_p gipp vdd 0 sg13g2_inv_16
xipp1 i_p_p gipp vdd 0 sg13g2_inv_16
cipp i_p_p 0 150f
vqpp sqpp 0 pulse({vdd} 0 {100p+t6/4+2*deg} {tedge} {tedge} {t6/2-tedge} {t6})
rqpp sqpp gqpp 100
xqpp0 q_p_p gqpp vdd 0 sg13g2_inv_16
xqpp1 q_p_p gqpp vdd 0 sg13g2_inv_16
cqpp q_p_p 0 150f
vinp sinp 0 pulse({vdd} 0 {100p+t6/2} {tedge} {tedge} {t6/2-tedge} {t6})
rinp sinp ginp 100
xinp0 i_n_p ginp vdd 0 sg13g2_inv_16
xinp1 i_n_p ginp vdd 0 sg13g2_inv_16
cinp i_n_p 0 150f
vqnp sqnp 0 pulse({vdd} 0 {100p+3*t6/4+2*deg} {tedge} {tedge} {t6/2-tedge} {t6})
rqnp sqnp gqnp 100
xqnp0 q_n_p gqnp vdd 0 sg13g2_inv_16
xqnp1 q_n_p gqnp vdd 0 sg13g2_inv_16
cqnp q_n_p 0 150f
vd0p sd0p 0 dc 0
rd0p sd0p dac0_p 100
cd0p dac0_p 0 0.3p
vd1p sd1p 0 dc 0
rd1p sd1p dac1_p 100
cd1p dac1_p 0 0.3p
vd2p sd2p 0 dc 0
rd2p sd2p dac2_p 100
cd2p dac2_p 0 0.3p
vd3p sd3p 0 dc 0
rd3p sd3p dac3_p 100
cd3p dac3_p 0 0.3p
vd4p sd4p 0 dc 0
rd4p sd4p dac4_p 100
cd4p dac4_p 0 0.3p
vd5p sd5p 0 dc 0
rd5p sd5p dac5_p 100
cd5p dac5_p 0 0.3p
vd6p sd6p 0 dc {vdd}
rd6p sd6p dac6_p 100
cd6p dac6_p 0 0.3p
vip vdd vdd_p 0
xp i_p_p q_p_p i_n_p q_n_p dac6_p dac5_p dac4_p dac3_p dac2_p dac1_p dac0_p chop en clk cmp_p vdd_p 0 qmon
Cwcmpp cmp_p 0 5f

* no skew
vipz sipz 0 pulse({vdd} 0 {100p} {tedge} {tedge} {t6/2-tedge} {t6})
ripz sipz gipz 100
xipz0 i_p_z gipz vdd 0 sg13g2_inv_16
xipz1 i_p_z gipz vdd 0 sg13g2_inv_16
cipz i_p_z 0 150f
vqpz sqpz 0 pulse({vdd} 0 {100p+t6/4} {tedge} {tedge} {t6/2-tedge} {t6})
rqpz sqpz gqpz 100
xqpz0 q_p_z gqpz vdd 0 sg13g2_inv_16
xqpz1 q_p_z gqpz vdd 0 sg13g2_inv_16
cqpz q_p_z 0 150f
vinz sinz 0 pulse({vdd} 0 {100p+t6/2} {tedge} {tedge} {t6/2-tedge} {t6})
rinz sinz ginz 100
xinz0 i_n_z ginz vdd 0 sg13g2_inv_16
xinz1 i_n_z ginz vdd 0 sg13g2_inv_16
cinz i_n_z 0 150f
vqnz sqnz 0 pulse({vdd} 0 {100p+3*t6/4} {tedge} {tedge} {t6/2-tedge} {t6})
rqnz sqnz gqnz 100
xqnz0 q_n_z gqnz vdd 0 sg13g2_inv_16
xqnz1 q_n_z gqnz vdd 0 sg13g2_inv_16
cqnz q_n_z 0 150f
vd0z sd0z 0 dc 0
rd0z sd0z dac0_z 100
cd0z dac0_z 0 0.3p
vd1z sd1z 0 dc 0
rd1z sd1z dac1_z 100
cd1z dac1_z 0 0.3p
vd2z sd2z 0 dc 0
rd2z sd2z dac2_z 100
cd2z dac2_z 0 0.3p
vd3z sd3z 0 dc 0
rd3z sd3z dac3_z 100
cd3z dac3_z 0 0.3p
vd4z sd4z 0 dc 0
rd4z sd4z dac4_z 100
cd4z dac4_z 0 0.3p
vd5z sd5z 0 dc 0
rd5z sd5z dac5_z 100
cd5z dac5_z 0 0.3p
vd6z sd6z 0 dc {vdd}
rd6z sd6z dac6_z 100
cd6z dac6_z 0 0.3p
viz vdd vdd_z 0
xz i_p_z q_p_z i_n_z q_n_z dac6_z dac5_z dac4_z dac3_z dac2_z dac1_z dac0_z chop en clk cmp_z vdd_z 0 qmon
Cwcmpz cmp_z 0 5f

* -2 degrees on Q
vipm sipm 0 pulse({vdd} 0 {100p} {tedge} {tedge} {t6/2-tedge} {t6})
ripm sipm gipm 100
xipm0 i_p_m gipm vdd 0 sg13g2_inv_16
xipm1 i_p_m gipm vdd 0 sg13g2_inv_16
cipm i_p_m 0 150f
vqpm sqpm 0 pulse({vdd} 0 {100p+t6/4-2*deg} {tedge} {tedge} {t6/2-tedge} {t6})
rqpm sqpm gqpm 100
xqpm0 q_p_m gqpm vdd 0 sg13g2_inv_16
xqpm1 q_p_m gqpm vdd 0 sg13g2_inv_16
cqpm q_p_m 0 150f
vinm sinm 0 pulse({vdd} 0 {100p+t6/2} {tedge} {tedge} {t6/2-tedge} {t6})
rinm sinm ginm 100
xinm0 i_n_m ginm vdd 0 sg13g2_inv_16
xinm1 i_n_m ginm vdd 0 sg13g2_inv_16
cinm i_n_m 0 150f
vqnm sqnm 0 pulse({vdd} 0 {100p+3*t6/4-2*deg} {tedge} {tedge} {t6/2-tedge} {t6})
rqnm sqnm gqnm 100
xqnm0 q_n_m gqnm vdd 0 sg13g2_inv_16
xqnm1 q_n_m gqnm vdd 0 sg13g2_inv_16
cqnm q_n_m 0 150f
vd0m sd0m 0 dc 0
rd0m sd0m dac0_m 100
cd0m dac0_m 0 0.3p
vd1m sd1m 0 dc 0
rd1m sd1m dac1_m 100
cd1m dac1_m 0 0.3p
vd2m sd2m 0 dc 0
rd2m sd2m dac2_m 100
cd2m dac2_m 0 0.3p
vd3m sd3m 0 dc 0
rd3m sd3m dac3_m 100
cd3m dac3_m 0 0.3p
vd4m sd4m 0 dc 0
rd4m sd4m dac4_m 100
cd4m dac4_m 0 0.3p
vd5m sd5m 0 dc 0
rd5m sd5m dac5_m 100
cd5m dac5_m 0 0.3p
vd6m sd6m 0 dc {vdd}
rd6m sd6m dac6_m 100
cd6m dac6_m 0 0.3p
vim vdd vdd_m 0
xm i_p_m q_p_m i_n_m q_n_m dac6_m dac5_m dac4_m dac3_m dac2_m dac1_m dac0_m chop en clk cmp_m vdd_m 0 qmon
Cwcmpm cmp_m 0 5f

.option method=trap

.control
set num_threads=1
save cmp_p cmp_z cmp_m i(vip) i(viz) i(vim)

* DISABLED STATE
* Static current at the operating point, then the mean supply current over one
* reference period (21 ns to 25 ns) with the phases and clk running. The
* window starts late because the filter and comparator nodes take about 15 ns
* to settle from the operating point, and their charging current is not an
* off current.
op
let ista = 0
foreach s p z m
  let ia = abs(i(vi{$s}))
  if ia > ista
    let ista = ia
  end
end
let ista_na = ista*1e9
echo "off_static_current_na = $&ista_na"
stop when time = 21n
tran 3.3p 138n 0 3.3p
let q5 = vector(3)
let i = 0
foreach s p z m
  let qs = integ(i(vi{$s}))
  let q5[i] = qs[length(qs)-1]
  let i = i + 1
end
stop when time = 25n
resume
let ioff = 0
let cmpoff = 0
let i = 0
foreach s p z m
  let qs = integ(i(vi{$s}))
  let ia = abs(qs[length(qs)-1] - q5[i])/4n
  if ia > ioff
    let ioff = ia
  end
  let cv = v(cmp_{$s})
  let cm = vecmax(cv)
  if cm > cmpoff
    let cmpoff = cm
  end
  let i = i + 1
end
let ioff_na = ioff*1e9
echo "off_current_na = $&ioff_na"
echo "off_cmp_out_v = $&cmpoff"
let q9 = integ(i(viz))
let q9z = q9[length(q9)-1]

* TRIP CODE SEARCH
* The comparator decides on the falling edge of clk, and cmp_out is read just
* before the next rising edge, as the logic samples it. Each trial code is then
* held for two reference periods, so it settles for 6 ns before its decision.
* Seven steps cover every code in each chop state.
let trip = vector(6)
let tpause = 25n
foreach c 0 1
  let vchop = $c*vddc
  alter vchop dc = $&vchop
  let code = vector(3)*0
  let step = 64
  while step > 0.5
    let trial = code + step
    let i = 0
    foreach s p z m
      let tr = trial[i]
      foreach k 0 1 2 3 4 5 6
        let kk = $k
        let bit = vddc*(floor(tr/(2^kk)) - 2*floor(tr/(2^(kk+1))))
        alter vd{$k}{$s} dc = $&bit
      end
      let i = i + 1
    end
    let tpause = tpause + 8n
    stop when time = $&tpause
    resume
    let i = 0
    foreach s p z m
      let cv = v(cmp_{$s})
      if cv[length(cv)-1] < vddc/2
        let code[i] = trial[i]
      end
      let i = i + 1
    end
    let step = step/2
  end
  let trip[3*$c] = code[0] + 0.5
  let trip[3*$c+1] = code[1] + 0.5
  let trip[3*$c+2] = code[2] + 0.5
end
resume

* FIGURES
let t0p = trip[0]
let t0z = trip[1]
let t0m = trip[2]
let t1p = trip[3]
let t1z = trip[4]
let t1m = trip[5]
echo "trip_chop0_skew_p2 = $&t0p"
echo "trip_chop0_skew_0 = $&t0z"
echo "trip_chop0_skew_m2 = $&t0m"
echo "trip_chop1_skew_p2 = $&t1p"
echo "trip_chop1_skew_0 = $&t1z"
echo "trip_chop1_skew_m2 = $&t1m"
let rp = (t0p - t1p)/2
let rz = (t0z - t1z)/2
let rm = (t0m - t1m)/2
echo "reading_skew_p2_lsb = $&rp"
echo "reading_skew_0_lsb = $&rz"
echo "reading_skew_m2_lsb = $&rm"
let slope0 = (t0p - t0m)/4
let slope1 = (t1p - t1m)/4
echo "chop0_lsb_per_deg = $&slope0"
echo "chop1_lsb_per_deg = $&slope1"
let errors = 0
if rp <= rz
  let errors = errors + 1
end
if rm >= rz
  let errors = errors + 1
end
if slope0 <= 0
  let errors = errors + 1
end
if slope1 >= 0
  let errors = errors + 1
end
echo "sign_errors = $&errors"
let edges = 0
let k = 0
while k < 6
  if trip[k] < 1
    let edges = edges + 1
  end
  if trip[k] > 126
    let edges = edges + 1
  end
  let k = k + 1
end
echo "window_edges = $&edges"
let qe = integ(i(viz))
let t = time
let ion = abs(qe[length(qe)-1] - q9z)/(t[length(t)-1] - 25n)
let ion_ua = ion*1e6
echo "on_current_ua = $&ion_ua"
.endc

.end
