qmon_char: chopped readings with cal low and high for five skews on Q, centre, settling and currents

.param t6=166.667p deg={t6/360} tedge=30p tref={24*t6} cal_deg=5.625 skew=0
.csparam vddc={vdd}
.csparam cal_deg={cal_deg}

* SUPPLY
vsup vdd 0 {vdd}

* BIAS
* The monitor takes its 50 uA from ib_mon of the bias cell, and the other
* outputs sink into diodes of the receiving blocks.
vben sben 0 {vdd}
rben sben ben 100
xbias ben ib_feed ib_bufi ib_bufq ib_div1 ib_div2 ib_dummy ib_cp ib_mon vbvar vbcm vref vdd 0 bias
xdf ib_feed ib_feed 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
xdbi ib_bufi ib_bufi 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
xdbq ib_bufq ib_bufq 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
xdd1 ib_div1 ib_div1 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
xdd2 ib_div2 ib_div2 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=1
xddm ib_dummy ib_dummy 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
xdcp ib_cp ib_cp 0 0 sg13_lv_nmos w=20u l=1u ng=1 m=1
cvbvar vbvar 0 20f
cvref vref 0 20f
xrbc1 vbcm gb1 0 rppd w=0.5u l=27u m=1 b=0
xrbc2 vbcm gb2 0 rppd w=0.5u l=27u m=1 b=0
xcbc1 gb1 0 cap_cmim w=8.1u l=8.1u m=1
xcbc2 gb2 0 cap_cmim w=8.1u l=8.1u m=1

* REFERENCE CLOCK, 250 MHz through a kit buffer
vref refsrc 0 pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
rref refsrc refin 100
xrefbuf clk refin vdd 0 sg13g2_buf_4
cwclk clk 0 10f

* CONTROLS, static CMOS levels through 100 ohm
ven sen 0 pwl(0 0 9n 0 {9n+tedge} {vdd})
ren sen en 100
cen en 0 0.3p
vchop schop 0 dc 0
rchop schop chop 100
cchop chop 0 0.3p
vcal scal 0 dc 0
rcal scal cal 100
ccal cal 0 0.3p

* MONITOR
* Each phase comes from two sg13g2_inv_16 in parallel into 150 fF, as clkbuf
* drives it. One copy of the cell is run once for each skew: copies with
* different skews in one run multiply the time points.

* The I phases and the Q phases, with the skew on Q
vip sip 0 pulse({vdd} 0 {100p+0} {tedge} {tedge} {t6/2-tedge} {t6})
rip sip gip 100
xip0 i_pd gip vdd 0 sg13g2_inv_16
xip1 i_pd gip vdd 0 sg13g2_inv_16
cip i_pd 0 150f
vqp sqp 0 pulse({vdd} 0 {100p+t6/4+skew*deg} {tedge} {tedge} {t6/2-tedge} {t6})
rqp sqp gqp 100
xqp0 q_pd gqp vdd 0 sg13g2_inv_16
xqp1 q_pd gqp vdd 0 sg13g2_inv_16
cqp q_pd 0 150f
vin sin 0 pulse({vdd} 0 {100p+t6/2} {tedge} {tedge} {t6/2-tedge} {t6})
rin sin gin 100
xin0 i_nd gin vdd 0 sg13g2_inv_16
xin1 i_nd gin vdd 0 sg13g2_inv_16
cin i_nd 0 150f
vqn sqn 0 pulse({vdd} 0 {100p+3*t6/4+skew*deg} {tedge} {tedge} {t6/2-tedge} {t6})
rqn sqn gqn 100
xqn0 q_nd gqn vdd 0 sg13g2_inv_16
xqn1 q_nd gqn vdd 0 sg13g2_inv_16
cqn q_nd 0 150f
* the I-plus input passes through a 0 V source for the input load
vload i_pd i_pq 0
vd0 sd0 0 dc {0*vdd}
rd0 sd0 dac0 100
cd0 dac0 0 0.3p
vd1 sd1 0 dc {0*vdd}
rd1 sd1 dac1 100
cd1 dac1 0 0.3p
vd2 sd2 0 dc {0*vdd}
rd2 sd2 dac2 100
cd2 dac2 0 0.3p
vd3 sd3 0 dc {0*vdd}
rd3 sd3 dac3 100
cd3 dac3 0 0.3p
vd4 sd4 0 dc {0*vdd}
rd4 sd4 dac4 100
cd4 dac4 0 0.3p
vd5 sd5 0 dc {0*vdd}
rd5 sd5 dac5 100
cd5 dac5 0 0.3p
vd6 sd6 0 dc {1*vdd}
rd6 sd6 dac6 100
cd6 dac6 0 0.3p
vimon vdd vddq 0
xq i_pq q_pd i_nd q_nd dac6 dac5 dac4 dac3 dac2 dac1 dac0 chop cal en clk ib_mon cmp_out vddq 0 qmon
cwcmp cmp_out 0 5f
.option method=trap

.control
set num_threads=1
save v(xq.pox) v(xq.poy) v(cmp_out) i(vimon) i(vload)
let skews = vector(5)
let skews[0] = -6
let skews[1] = -2
let skews[2] = 0
let skews[3] = 2
let skews[4] = 6
let trip = vector(20)
let dacset = 0
let enset = 0
let chopset = 0
let calset = 0
let ripple = 0
let decerr = 0
let farout = 0
let ion = 0
let slopes = vector(5)

let n = 0
while n < 5
  let sk = skews[n]
  alterparam skew = $&sk
  reset
  delete all

  * DISABLED STATE
  * Static current at the operating point, then the mean supply current with
  * the phases and clk running from 5 to 9 ns, while en is still low.
  op
  if n = 0
    let ista_na = abs(i(vimon))*1e9
    echo "off_static_current_na = $&ista_na"
  end
  stop when time = 5n
  tran 3.3p 120n 0 3.3p
  let qs = integ(i(vimon))
  let qa = qs[length(qs)-1]
  stop when time = 8.99n
  resume
  if n = 0
    let qs = integ(i(vimon))
    let ioff_na = abs(qs[length(qs)-1] - qa)/3.99n*1e9
    echo "off_current_na = $&ioff_na"
    let cmpoff = vecmax(v(cmp_out))
    echo "off_cmp_out_v = $&cmpoff"
  end

  * EN RISES AT 9 NS
  * vo, the preamplifier's differential output, is the comparator's input. It
  * rises with the code, and a trip level is where it crosses zero between two
  * adjacent codes. Codes and states change on the rising clk edges (9, 13,
  * 17 ns and so on), and the comparator decides on the falling edge 2 ns later.
  stop when time = 13n
  resume
  let qs = integ(i(vimon))
  let qb = qs[length(qs)-1]
  stop when time = 17n
  resume
  let w = v(xq.pox) - v(xq.poy)
  let ven = w[length(w)-1]
  stop when time = 20.99n
  resume
  let w = v(xq.pox) - v(xq.poy)
  let v64 = w[length(w)-1]
  let qs = integ(i(vimon))
  let ia = abs(qs[length(qs)-1] - qb)/7.99n
  if ia > ion
    let ion = ia
  end
  if n = 0
    let qin = integ(abs(i(vload)))
    let tin = time
    let k1 = 0
    while tin[k1] < 13n
      let k1 = k1 + 1
    end
    let k2 = k1
    while tin[k2] < 13n + 12*166.667p
      let k2 = k2 + 1
    end
    let cin_ff = (qin[k2] - qin[k1])/(2*vddc*12)*1e15
    echo "input_load_ff = $&cin_ff"
  end

  * slope from a 16-code step at chop and cal low, and its settling
  alter vd4 dc = $&vddc
  stop when time = 23.05n
  resume
  let w = v(xq.pox) - v(xq.poy)
  let v2ns = w[length(w)-1]
  stop when time = 28.99n
  resume
  let w = v(xq.pox) - v(xq.poy)
  let slope = (w[length(w)-1] - v64)/16
  let slopes[n] = slope
  let ds = abs(v2ns - w[length(w)-1])/slope
  if ds > dacset
    let dacset = ds
  end
  let ds = abs(ven - v64)/slope
  if ds > enset
    let enset = ds
  end
  let vo = v64

  * four states: chop low, chop high, chop high with cal, chop low with cal
  let tnow = 29n
  let st = 0
  while st < 4
    if st > 0
      if st = 1
        alter vchop dc = $&vddc
        let thold = 8n
      end
      if st = 2
        alter vcal dc = $&vddc
        let thold = 12n
      end
      if st = 3
        alter vchop dc = 0
        let thold = 8n
      end
      foreach k 0 1 2 3 4 5
        alter vd{$k} dc = 0
      end
      alter vd6 dc = $&vddc
      let tstop = tnow + 2.05n
      stop when time = $&tstop
      resume
      let w = v(xq.pox) - v(xq.poy)
      let v2ns = w[length(w)-1]
      let tstop = tnow + 8n
      stop when time = $&tstop
      resume
      let w = v(xq.pox) - v(xq.poy)
      let v8ns = w[length(w)-1]
      if st = 2
        let tstop = tnow + thold - 10p
        stop when time = $&tstop
        resume
        let w = v(xq.pox) - v(xq.poy)
        let ds = abs(v8ns - w[length(w)-1])/slope
        if ds > calset
          let calset = ds
        end
      else
        let ds = abs(v2ns - v8ns)/slope
        if ds > chopset
          let chopset = ds
        end
      end
      let w = v(xq.pox) - v(xq.poy)
      let vo = w[length(w)-1]
      let tnow = tnow + thold
    end
    * two adjacent codes around the estimate from code 64, and again around
    * the first interpolation while that lands more than a code away
    let c1 = floor(64 - vo/slope)
    let tries = 0
    let again = 1
    while again > 0
      if c1 < 0
        let c1 = 0
      end
      if c1 > 126
        let c1 = 126
      end
      let pass = 0
      while pass < 2
        let tr = c1 + pass
        foreach k 0 1 2 3 4 5 6
          let kk = $k
          let bit = vddc*(floor(tr/(2^kk)) - 2*floor(tr/(2^(kk+1))))
          alter vd{$k} dc = $&bit
        end
        let tstop = tnow + 4n - 10p
        stop when time = $&tstop
        resume
        let w = v(xq.pox) - v(xq.poy)
        let cv = v(cmp_out)
        if pass = 0
          let vc1 = w[length(w)-1]
          let dec1 = cv[length(cv)-1]
        else
          let vc2 = w[length(w)-1]
          let dec2 = cv[length(cv)-1]
          if st = 0
            let tw1 = tnow + 1.95n
            let tw2 = tnow + 2.15n
            meas tran rpp pp w from=$&tw1 to=$&tw2
            let rl = rpp/slope
            if rl > ripple
              let ripple = rl
            end
          end
        end
        let tnow = tnow + 4n
        let pass = pass + 1
      end
      * a step far from the 16-code slope is not trusted for the interpolation
      let sl = vc2 - vc1
      if sl < 0.5*slope
        let sl = slope
      end
      if sl > 2*slope
        let sl = slope
      end
      let t = c1 - vc1/sl
      let tries = tries + 1
      let again = 0
      if abs(t - c1 - 0.5) > 1
        if tries < 3
          let c1 = floor(t)
          let again = 1
        end
      end
    end
    let trip[st*5 + n] = t
    if abs(t - c1 - 0.5) > 1
      let farout = farout + 1
    end
    * the comparator must read low below the trip and high above it
    if c1 < t - 0.25
      if dec1 > vddc/2
        let decerr = decerr + 1
      end
    end
    if c1 > t + 0.25
      if dec1 < vddc/2
        let decerr = decerr + 1
      end
    end
    if c1 + 1 < t - 0.25
      if dec2 > vddc/2
        let decerr = decerr + 1
      end
    end
    if c1 + 1 > t + 0.25
      if dec2 < vddc/2
        let decerr = decerr + 1
      end
    end
    let st = st + 1
  end
  alter vchop dc = 0
  alter vcal dc = 0
  foreach k 0 1 2 3 4 5
    alter vd{$k} dc = 0
  end
  alter vd6 dc = $&vddc
  let n = n + 1
end

* FIGURES
let ion_ua = ion*1e6
echo "on_current_ua = $&ion_ua"
let slope_mv = mean(slopes)*1e3
echo "slope_mv_per_lsb = $&slope_mv"
echo "settle_dac_2ns_lsb = $&dacset"
echo "settle_en_8ns_lsb = $&enset"
echo "settle_chop_2ns_lsb = $&chopset"
echo "settle_cal_8ns_lsb = $&calset"
echo "ripple_lsb = $&ripple"
echo "decision_errors = $&decerr"
echo "trips_not_bracketed = $&farout"
let errmax = 0
let cmax = 0
let n = 0
foreach s m6 m2 z p2 p6
  let t0 = trip[n]
  let t1 = trip[5 + n]
  let t1c = trip[10 + n]
  let t0c = trip[15 + n]
  let r = (t0 - t1)/2
  let rc = (t0c - t1c)/2
  let deg = cal_deg*r/(rc - r)
  let err = deg - skews[n]
  let cen = (t0 + t1)/2
  let kdeg = (rc - r)/cal_deg
  let cdeg = (cen - 64)/kdeg
  echo "trip_chop0_$s = $&t0"
  echo "trip_chop1_$s = $&t1"
  echo "trip_chop0_cal_$s = $&t0c"
  echo "trip_chop1_cal_$s = $&t1c"
  echo "reading_lsb_$s = $&r"
  echo "reading_cal_lsb_$s = $&rc"
  echo "reading_deg_$s = $&deg"
  echo "error_deg_$s = $&err"
  echo "centre_lsb_$s = $&cen"
  echo "centre_deg_$s = $&cdeg"
  echo "lsb_per_deg_$s = $&kdeg"
  if abs(err) > errmax
    let errmax = abs(err)
  end
  if abs(cdeg) > cmax
    let cmax = abs(cdeg)
  end
  let n = n + 1
end
echo "error_deg_max = $&errmax"
echo "centre_deg_max = $&cmax"
rusage totcputime
.endc

.end
