Kisqua bias cell: currents, voltages, compliance, start-up and supply ripple

* LOADS
* Each output sinks into a copy of a receiving diode, and vref and vbvar drive a gate.
* vbcm feeds the four clkbuf input gates through their 14 kohm bias resistors.
.subckt loads f bi bq d1 d2 dm cp mon vbvar vbcm vref vss
xf f f vss vss sg13_lv_nmos w=10u l=1u ng=1 m=1
xbi bi bi vss vss sg13_lv_nmos w=10u l=1u ng=1 m=1
xbq bq bq vss vss sg13_lv_nmos w=10u l=1u ng=1 m=1
xd1 d1 d1 vss vss sg13_lv_nmos w=10u l=1u ng=1 m=1
xd2 d2 d2 vss vss sg13_lv_nmos w=5u l=1u ng=1 m=1
xdm dm dm vss vss sg13_lv_nmos w=10u l=1u ng=1 m=1
xcp cp cp vss vss sg13_lv_nmos w=20u l=1u ng=1 m=1
xmon mon mon vss vss sg13_lv_nmos w=10u l=1u ng=1 m=1
cg1 vbvar vss 20f
xrbi1 vbcm gi1 vss rppd w=0.5u l=27u m=1 b=0
xrbi2 vbcm gi2 vss rppd w=0.5u l=27u m=1 b=0
xrbq1 vbcm gq1 vss rppd w=0.5u l=27u m=1 b=0
xrbq2 vbcm gq2 vss rppd w=0.5u l=27u m=1 b=0
xcgi1 gi1 vss cap_cmim w=8.1u l=8.1u m=1
xcgi2 gi2 vss cap_cmim w=8.1u l=8.1u m=1
xcgq1 gq1 vss cap_cmim w=8.1u l=8.1u m=1
xcgq2 gq2 vss cap_cmim w=8.1u l=8.1u m=1
cg3 vref vss 20f
.ends

* STEADY COPY
vdda vdda 0 {vdd}
vena ena vdda 0
xa ena fa bia bqa d1a d2a dma cpa mona vbvara vbcma vrefa vdda 0 bias
vf fa fa1 0
vbi bia bia1 0
vbq bqa bqa1 0
vd1 d1a d1a1 0
vd2 d2a d2a1 0
vdm dma dma1 0
vcp cpa cpa1 0
vmon mona mona1 0
xla fa1 bia1 bqa1 d1a1 d2a1 dma1 cpa1 mona1 vbvara vbcma vrefa 0 loads

* DISABLED COPY
vddd vddd 0 {vdd}
xd 0 fd bid bqd d1d d2d dmd cpd mond vbvard vbcmd vrefd vddd 0 bias
vcpd cpd cpd1 0
xld fd bid bqd d1d d2d dmd cpd1 mond vbvard vbcmd vrefd 0 loads

* COMPLIANCE COPY
vddc vddc 0 {vdd}
xc vddc fc bic bqc d1c d2c dmc cpc monc vbvarc vbcmc vrefc vddc 0 bias
vpin cpc 0 0.5
xlc fc bic bqc d1c d2c dmc 0 monc vbvarc vbcmc vrefc 0 loads

* POWER-UP IN 1 NS, EN TIED TO VDD
vdd1 vdd1 0 pwl(0 0 100n 0 101n {vdd})
xr1 vdd1 f1 bi1 bq1 d11 d21 dm1 cp1 mon1 vbvar1 vbcm1 vref1 vdd1 0 bias
vcp1 cp1 cp11 0
xl1 f1 bi1 bq1 d11 d21 dm1 cp11 mon1 vbvar1 vbcm1 vref1 0 loads

* POWER-UP IN 1 US, EN TIED TO VDD
vdd2 vdd2 0 pwl(0 0 100n 0 1.1u {vdd})
xr2 vdd2 f2 bi2 bq2 d12 d22 dm2 cp2 mon2 vbvar2 vbcm2 vref2 vdd2 0 bias
vcp2 cp2 cp21 0
xl2 f2 bi2 bq2 d12 d22 dm2 cp21 mon2 vbvar2 vbcm2 vref2 0 loads

* EN RAISED WITH VDD UP, FROM THE ZERO-CURRENT STATE
vdd3 vdd3 0 {vdd}
ven3 en3 0 pwl(0 0 100n 0 100.05n {vdd})
xr3 en3 f3 bi3 bq3 d13 d23 dm3 cp3 mon3 vbvar3 vbcm3 vref3 vdd3 0 bias
vcp3 cp3 cp31 0
xl3 f3 bi3 bq3 d13 d23 dm3 cp31 mon3 vbvar3 vbcm3 vref3 0 loads

* EN HIGH, RELEASED FROM FORCED STATES
vdd4 vdd4 0 {vdd}
xr4 vdd4 f4 bi4 bq4 d14 d24 dm4 cp4 mon4 vbvar4 vbcm4 vref4 vdd4 0 bias
vcp4 cp4 cp41 0
xl4 f4 bi4 bq4 d14 d24 dm4 cp41 mon4 vbvar4 vbcm4 vref4 0 loads
vdd5 vdd5 0 {vdd}
xr5 vdd5 f5 bi5 bq5 d15 d25 dm5 cp5 mon5 vbvar5 vbcm5 vref5 vdd5 0 bias
vcp5 cp5 cp51 0
xl5 f5 bi5 bq5 d15 d25 dm5 cp51 mon5 vbvar5 vbcm5 vref5 0 loads
.ic v(xr4.pd)={vdd} v(xr4.nb)=0 v(xr4.st)=0 v(xr4.pcas)={vdd}
.ic v(xr5.pd)=0 v(xr5.nb)={vdd} v(xr5.pcas)=0

* SUPPLY RIPPLE, 20 MV PP AT 10 MHZ
vdd6 vdd6 0 sin({vdd} 10m 10meg)
xr6 vdd6 f6 bi6 bq6 d16 d26 dm6 cp6 mon6 vbvar6 vbcm6 vref6 vdd6 0 bias
vcp6 cp6 cp61 0
xl6 f6 bi6 bq6 d16 d26 dm6 cp61 mon6 vbvar6 vbcm6 vref6 0 loads

* VARACTOR C-V STEP
* The tank core's varactor (14 um / 0.25 um, 14 fingers) with its source and drain on vbvar,
* gate ramped at 1 V/us.
vdd7 vdd7 0 {vdd}
xr7 vdd7 f7 bi7 bq7 d17 d27 dm7 cp7 mon7 vbvar7 vbcm7 vref7 vdd7 0 bias
xl7 f7 bi7 bq7 d17 d27 dm7 cp7 mon7 vbvar7 vbcm7 vref7 0 loads
xvar vbvar7 gv vbvar7 0 sg13_lv_nmos w=14u l=0.25u ng=14 m=1 rfmode=1
vgv gv 0 pwl(0 0 200n 0 1.4u 1.2)

.options method=trap
.control
set num_threads=1

* OPERATING POINT
op
let ib_feed_ua = i(vf)*1e6
let ib_bufi_ua = i(vbi)*1e6
let ib_bufq_ua = i(vbq)*1e6
let ib_div1_ua = i(vd1)*1e6
let ib_div2_ua = i(vd2)*1e6
let ib_dummy_ua = i(vdm)*1e6
let ib_cp_ua = i(vcp)*1e6
let ib_mon_ua = i(vmon)*1e6
let vref_v = v(vrefa)
let vbcm_v = v(vbcma)
let vbvar_v = v(vbvara)
let supply_ua = -i(vdda)*1e6
let off_ua = abs(i(vcpd))*1e6
let off_supply_ua = abs(i(vddd))*1e6
print ib_feed_ua ib_bufi_ua ib_bufq_ua ib_div1_ua ib_div2_ua ib_dummy_ua ib_cp_ua ib_mon_ua
print vref_v vbcm_v vbvar_v supply_ua off_ua off_supply_ua
let vsup = v(vdda)
set inom = "$&ib_cp_ua"
set vsup = "$&vsup"

* OUTPUT COMPLIANCE
dc vpin 0 $vsup 0.01
let icomp = i(vpin)*1e6
meas dc i_at_0p5 find icomp at=0.5
let lim = 0.98*i_at_0p5
meas dc compliance_v when icomp=lim fall=last
meas dc i_at_0p7 find icomp at=0.7

* SUPPLY SENSITIVITY
* Slope of every output over the corner's vdd +-30 mV, en tied to vdd
let vstep_lo = $vsup - 0.03
let vstep_hi = $vsup + 0.03
set vstep_lo = "$&vstep_lo"
set vstep_hi = "$&vstep_hi"
dc vdda $vstep_lo $vstep_hi 0.03
let ib_feed_line_pct_per_v = 100*(i(vf)[2] - i(vf)[0])/0.06/i(vf)[1]
let ib_bufi_line_pct_per_v = 100*(i(vbi)[2] - i(vbi)[0])/0.06/i(vbi)[1]
let ib_bufq_line_pct_per_v = 100*(i(vbq)[2] - i(vbq)[0])/0.06/i(vbq)[1]
let ib_div1_line_pct_per_v = 100*(i(vd1)[2] - i(vd1)[0])/0.06/i(vd1)[1]
let ib_div2_line_pct_per_v = 100*(i(vd2)[2] - i(vd2)[0])/0.06/i(vd2)[1]
let ib_dummy_line_pct_per_v = 100*(i(vdm)[2] - i(vdm)[0])/0.06/i(vdm)[1]
let ib_cp_line_pct_per_v = 100*(i(vcp)[2] - i(vcp)[0])/0.06/i(vcp)[1]
let ib_mon_line_pct_per_v = 100*(i(vmon)[2] - i(vmon)[0])/0.06/i(vmon)[1]
let vref_line_mv_per_v = (v(vrefa)[2] - v(vrefa)[0])/0.06*1e3
let vbvar_line_mv_per_v = (v(vbvara)[2] - v(vbvara)[0])/0.06*1e3
let vbcm_line_mv_per_v = (v(vbcma)[2] - v(vbcma)[0])/0.06*1e3
print ib_feed_line_pct_per_v ib_bufi_line_pct_per_v ib_bufq_line_pct_per_v ib_div1_line_pct_per_v
print ib_div2_line_pct_per_v ib_dummy_line_pct_per_v ib_cp_line_pct_per_v ib_mon_line_pct_per_v
print vref_line_mv_per_v vbvar_line_mv_per_v vbcm_line_mv_per_v

* START-UP AND RIPPLE
tran 1n 2.2u
meas tran t_final1 find i(vcp1) at=2.2u
meas tran t_final2 find i(vcp2) at=2.2u
meas tran t_final3 find i(vcp3) at=2.2u
meas tran t_final4 find i(vcp4) at=2.2u
meas tran t_final5 find i(vcp5) at=2.2u
let ok1 = abs(t_final1*1e6/$inom - 1)
let ok2 = abs(t_final2*1e6/$inom - 1)
let ok3 = abs(t_final3*1e6/$inom - 1)
let ok4 = abs(t_final4*1e6/$inom - 1)
let ok5 = abs(t_final5*1e6/$inom - 1)
let start_error_max_pct = 100*max(max(max(ok1, ok2), max(ok3, ok4)), ok5)
print start_error_max_pct
meas tran vb_final1 find v(vbcm1) at=2.2u
meas tran vb_final2 find v(vbcm2) at=2.2u
meas tran vb_final3 find v(vbcm3) at=2.2u
meas tran vb_final4 find v(vbcm4) at=2.2u
meas tran vb_final5 find v(vbcm5) at=2.2u
let vbnom = v(vbcm7)[length(v(vbcm7))-1]
let vbcm_start_error_max_mv = 1e3*max(max(max(abs(vb_final1 - vbnom), abs(vb_final2 - vbnom)), max(abs(vb_final3 - vbnom), abs(vb_final4 - vbnom))), abs(vb_final5 - vbnom))
print vbcm_start_error_max_mv
let i90 = 0.9*$inom*1e-6
meas tran t90_ramp1n when i(vcp1)=i90 rise=1
meas tran t90_ramp1u when i(vcp2)=i90 rise=1
meas tran t90_en when i(vcp3)=i90 rise=1
let startup_ramp1n_ns = (t90_ramp1n - 100n)*1e9
let startup_ramp1u_ns = (t90_ramp1u - 100n)*1e9
let startup_en_ns = (t90_en - 100n)*1e9
print startup_ramp1n_ns startup_ramp1u_ns startup_en_ns
meas tran vref_max max v(vref6) from=1.5u to=2.2u
meas tran vref_min min v(vref6) from=1.5u to=2.2u
meas tran vbvar_max max v(vbvar6) from=1.5u to=2.2u
meas tran vbvar_min min v(vbvar6) from=1.5u to=2.2u
meas tran vbcm_max max v(vbcm6) from=1.5u to=2.2u
meas tran vbcm_min min v(vbcm6) from=1.5u to=2.2u
meas tran icp_max max i(vcp6) from=1.5u to=2.2u
meas tran icp_min min i(vcp6) from=1.5u to=2.2u
let vref_ripple_mv = (vref_max - vref_min)*1e3
let vbvar_ripple_mv = (vbvar_max - vbvar_min)*1e3
let vbcm_ripple_mv = (vbcm_max - vbcm_min)*1e3
let ib_ripple_na = (icp_max - icp_min)*1e9
print vref_ripple_mv vbvar_ripple_mv vbcm_ripple_mv ib_ripple_na

* VARACTOR STEP AGAINST VREF
let cvar = -i(vgv)
meas tran cmin min cvar from=300n to=1.35u
meas tran cmax max cvar from=300n to=1.35u
let cmid = (cmin + cmax)/2
meas tran vstep find v(gv) when cvar=cmid rise=1
let cv_step_v = vstep
let cv_step_minus_vref_mv = (vstep - v(vref7)[length(v(vref7))-1])*1e3
print cv_step_v cv_step_minus_vref_mv
.endc
.end
