Kisqua phase detector, charge pump and loop filter with the bias cell

.param vclk=1.00 dt=0 edges=1 cal=0 rh=1m sel=1
.param vhold={sel==0 ? 0.3 : (sel==1 ? 0.6 : vdd-0.3)}
.param v0={vhold}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vvclk vclk 0 {vclk}
xbias vdd f bi bq d1 d2 dm ibias mon vbvar vbcm vref vdd 0 bias
xf f f 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
xbi bi bi 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
xbq bq bq 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
xd1 d1 d1 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
xd2 d2 d2 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=1
xdm dm dm 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
xmon mon mon 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1

* CLOCKS
* ref from a kit buffer on its own supply through 50 ohm, fb from a copy of div6_tspc's output
* stage, both sources with 30 ps edges, as in the pump bench.
vbench vbench 0 {vdd}
vref rs 0 pulse(0 {edges*vdd} 2n 30p 30p 1.97n 4n)
rref rs refin 50
xrefbuf ref refin vbench 0 sg13g2_buf_4
vfb fs 0 pulse(0 {edges*vclk} {2n+dt} 30p 30p 1.97n 4n)
rfb fs fbin 50
xfbpre fbn fbin vclk 0 sg13g2_inv_1
xfbp fb fbn vclk vclk sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xfbc fb vclk fbx 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xfbn fbx fbn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
cw_fbcell fb 0 4f
cw_counter fb 0 10f

* DETECTOR, PUMP AND FILTER
* Wired as in the macro: the detector's up drives the sink and its dn the source.
xpfd ref fb up upb dn dnb vclk 0 pfd
vcal calh 0 {cal*vdd}
xcp dn dnb up upb out calh vref ibias vdd 0 cp
xlf out 0 lf

* ROUTES BETWEEN THE BLOCKS
* Same estimates as the macro netlist, at 0.15 fF/um.
cw_ref ref 0 30f
cw_fb fb 0 15f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cw_vtune out 0 10f

* HOLD SOURCE
* rh of 1 mohm holds out for the charge runs; 1 Tohm leaves the filter free. The filter
* starts at the held voltage, so C1 adds no current of its own to the measured charge.
vhold hs 0 {vhold}
rhold hs out {rh}
.ic v(out)={v0}
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0

.options method=trap
.control
set num_threads=1

* LEAKAGE, CLOCKS STOPPED WITH BOTH FLOPS RESET
alterparam edges=0
foreach s 0 1 2
  alterparam sel=$s
  reset
  op
  let leak = i(vhold)*1e9
  set leak$s = "$&leak"
end
let leak_na_0p3 = $leak0
let leak_na_0p6 = $leak1
let leak_na_top = $leak2
print leak_na_0p3 leak_na_0p6 leak_na_top
alterparam edges=1

* PLATEAU CURRENTS AND CHARGE, OUT HELD
* fb 1.5 ns early leaves a source-only interval, 1.5 ns late a sink-only one. The current is
* averaged over 0.6 ns that start 1.35 ns after the leading source edge, which is still 0.4 ns
* into the pulse at the slow corner, where the detector is slowest. The slopes of the charge
* between 0 and 1.5 ns give the gain that the loop sees for large errors, switching charge included.
foreach s 0 1 2
  alterparam sel=$s
  alterparam dt=-1.5n
  reset
  tran 2p 10n
  meas tran iup avg i(vhold) from=5.85n to=6.45n
  meas tran qup integ i(vhold) from=5.5n to=9.5n
  set iup$s = "$&iup"
  set qup$s = "$&qup"
  alterparam dt=1.5n
  reset
  tran 2p 10n
  meas tran idn avg i(vhold) from=7.35n to=7.95n
  meas tran qdn integ i(vhold) from=5.5n to=9.5n
  set idn$s = "$&idn"
  set qdn$s = "$&qdn"
  alterparam dt=0
  reset
  tran 2p 10n
  meas tran q0 integ i(vhold) from=5.5n to=9.5n
  meas tran wup0 trig v(up) val=0.5 rise=2 targ v(up) val=0.5 fall=2
  meas tran wdn0 trig v(dn) val=0.5 rise=2 targ v(dn) val=0.5 fall=2
  meas tran tqu when v(xpfd.qu)=0.5 rise=2
  meas tran tqd when v(xpfd.qd)=0.5 rise=2
  meas tran trst when v(xpfd.rstb)=0.5 fall=2
  set q0$s = "$&q0"
  set wup$s = "$&wup0"
  set wdn$s = "$&wdn0"
  let rd = trst - max(tqu, tqd)
  set rd$s = "$&rd"
end
let icp_up_ua_0p3 = ($iup0)*1e6
let icp_dn_ua_0p3 = -($idn0)*1e6
let icp_up_ua_0p6 = ($iup1)*1e6
let icp_dn_ua_0p6 = -($idn1)*1e6
let icp_up_ua_top = ($iup2)*1e6
let icp_dn_ua_top = -($idn2)*1e6
let avg0 = (icp_up_ua_0p3 + icp_dn_ua_0p3)/2
let avg1 = (icp_up_ua_0p6 + icp_dn_ua_0p6)/2
let avg2 = (icp_up_ua_top + icp_dn_ua_top)/2
let mismatch_pct_0p3 = 100*(icp_up_ua_0p3 - icp_dn_ua_0p3)/avg0
let mismatch_pct_0p6 = 100*(icp_up_ua_0p6 - icp_dn_ua_0p6)/avg1
let mismatch_pct_top = 100*(icp_up_ua_top - icp_dn_ua_top)/avg2
let slope_up_ua_0p3 = (($qup0) - ($q00))/1.5n*1e6
let slope_dn_ua_0p3 = (($q00) - ($qdn0))/1.5n*1e6
let slope_up_ua_0p6 = (($qup1) - ($q01))/1.5n*1e6
let slope_dn_ua_0p6 = (($q01) - ($qdn1))/1.5n*1e6
let slope_up_ua_top = (($qup2) - ($q02))/1.5n*1e6
let slope_dn_ua_top = (($q02) - ($qdn2))/1.5n*1e6
let offset_ps_0p3 = ($q00)/(avg0*1e-6)*1e12
let offset_ps_0p6 = ($q01)/(avg1*1e-6)*1e12
let offset_ps_top = ($q02)/(avg2*1e-6)*1e12
let wup_min_ps = ($wup1)*1e12
let wdn_min_ps = ($wdn1)*1e12
let reset_delay_ps = ($rd1)*1e12
print icp_up_ua_0p3 icp_dn_ua_0p3 icp_up_ua_0p6 icp_dn_ua_0p6 icp_up_ua_top icp_dn_ua_top
print mismatch_pct_0p3 mismatch_pct_0p6 mismatch_pct_top
print slope_up_ua_0p3 slope_dn_ua_0p3 slope_up_ua_0p6 slope_dn_ua_0p6 slope_up_ua_top slope_dn_ua_top
print offset_ps_0p3 offset_ps_0p6 offset_ps_top
print wup_min_ps wdn_min_ps reset_delay_ps
let mismatch_max_pct = max(max(abs(mismatch_pct_0p3), abs(mismatch_pct_0p6)), abs(mismatch_pct_top))
let offset_max_ps = max(max(abs(offset_ps_0p3), abs(offset_ps_0p6)), abs(offset_ps_top))
let leak_max_na = max(max(abs($leak0), abs($leak1)), abs($leak2))
let leak_spe_ps = leak_max_na*1e-9*4n/(avg1*1e-6)*1e12
print mismatch_max_pct offset_max_ps leak_max_na leak_spe_ps
set iavg = "$&avg1"

* SMALL PHASE ERRORS AT 0.6 V
* Net charge against phase error near zero; a dead zone would flatten the gain. fb late
* sinks, so the charge falls as dt rises.
alterparam sel=1
foreach k 1 2 3 4
  if $k = 1
    set dtv = -30p
  end
  if $k = 2
    set dtv = -10p
  end
  if $k = 3
    set dtv = 10p
  end
  if $k = 4
    set dtv = 30p
  end
  alterparam dt=$dtv
  reset
  tran 2p 10n
  meas tran qd integ i(vhold) from=5.5n to=9.5n
  set q$k = "$&qd"
end
let q_m30_fc = ($q1)*1e15
let q_m10_fc = ($q2)*1e15
let q_0_fc = ($q01)*1e15
let q_p10_fc = ($q3)*1e15
let q_p30_fc = ($q4)*1e15
let gain_10ps_ratio = (($q2) - ($q3))/20p/($iavg*1e-6)
let gain_30ps_ratio = (($q1) - ($q4))/60p/($iavg*1e-6)
print q_m30_fc q_m10_fc q_0_fc q_p10_fc q_p30_fc gain_10ps_ratio gain_30ps_ratio

* INTO THE FILTER: FB LATE, EARLY, ALIGNED
alterparam rh=1T
alterparam sel=1
alterparam v0=0.6
foreach k 1 2 3
  if $k = 1
    set dtv = 200p
  end
  if $k = 2
    set dtv = -200p
  end
  if $k = 3
    set dtv = 0
  end
  alterparam dt=$dtv
  reset
  tran 2p 26n
  meas tran va find v(out) at=5.8n
  meas tran vb find v(out) at=25.8n
  meas tran wu trig v(up) val=0.5 rise=5 targ v(up) val=0.5 fall=5
  meas tran wd trig v(dn) val=0.5 rise=5 targ v(dn) val=0.5 fall=5
  let dv = (vb - va)/5*1e3
  set dv$k = "$&dv"
  set wu$k = "$&wu"
  set wd$k = "$&wd"
end
let vtune_step_late_mv = $dv1
let vtune_step_early_mv = $dv2
let vtune_step_aligned_mv = $dv3
let wup_late_ps = ($wu1)*1e12
let wdn_late_ps = ($wd1)*1e12
let wup_early_ps = ($wu2)*1e12
let wdn_early_ps = ($wd2)*1e12
let wup_aligned_ps = ($wu3)*1e12
let wdn_aligned_ps = ($wd3)*1e12
print vtune_step_late_mv vtune_step_early_mv vtune_step_aligned_mv
print wup_late_ps wdn_late_ps wup_early_ps wdn_early_ps wup_aligned_ps wdn_aligned_ps

* PARKING WITH CAL_HOLD
* Clocks stopped while the buffer pulls the filter in from either end of the window.
alterparam dt=0
alterparam cal=1
alterparam edges=0
foreach k 1 2
  if $k = 1
    set v0v = 0.3
  end
  if $k = 2
    set v0v = 0.9
  end
  alterparam v0=$v0v
  reset
  tran 2n 3.5u
  meas tran vp find v(out) at=3.5u
  meas tran vr find v(vref) at=3.5u
  let err = abs(v(out) - vp)
  meas tran tin when err=0.01 fall=last
  set vp$k = "$&vp"
  set vr$k = "$&vr"
  set tin$k = "$&tin"
end
let park_v_low = $vp1
let park_v_high = $vp2
let park_offset_low_mv = (($vp1) - ($vr1))*1e3
let park_offset_high_mv = (($vp2) - ($vr2))*1e3
let park_time_low_us = ($tin1)*1e6
let park_time_high_us = ($tin2)*1e6
print park_v_low park_v_high park_offset_low_mv park_offset_high_mv park_time_low_us park_time_high_us

* PUMP STOPPED WHILE PARKED
* fb 1 ns late for five cycles; a running pump would move out by tens of millivolts.
alterparam edges=1
alterparam dt=1n
alterparam v0=$vp2
reset
tran 2p 26n
meas tran va find v(out) at=5.8n
meas tran vb find v(out) at=25.8n
let park_drift_mv = (vb - va)*1e3
print park_drift_mv
.endc
.end
