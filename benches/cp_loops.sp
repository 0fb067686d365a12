Kisqua charge pump amplifier loops: dummy follower, matching loop and parking buffer

.param vclk=1.00 cal=0
vdd vdd 0 {vdd}
vup up 0 0
vupb upb 0 {vclk}
vdn dn 0 0
vdnb dnb 0 {vclk}
iib vdd ibias 50u

* FOLLOWERS
* out driven from a source, dum and x observed.
vcal1 cal1 0 0
vvref1 vref1 0 0.6
vout out1 0 dc 0.6 ac 1
xa up upb dn dnb out1 cal1 vref1 ibias vdd 0 cp

* PARKING BUFFER INTO THE FILTER
iib2 vdd ibias2 50u
vcal2 cal2 0 {vdd}
vvref2 vref2 0 dc 0.6 ac 1
xb up upb dn dnb out2 cal2 vref2 ibias2 vdd 0 cp
xlf out2 0 lf

* OUTPUT CAPACITANCE
* out held at 0.6 V through 1 Gohm, driven by a 1 A AC current.
iib3 vdd ibias3 50u
vcal3 cal3 0 0
vvref3 vref3 0 0.6
vbias3 b3 0 0.6
rbias3 b3 out3 1g
iac3 0 out3 dc 0 ac 1
xc up upb dn dnb out3 cal3 vref3 ibias3 vdd 0 cp

* FILTER ALONE
vlf lfin 0 dc 0 ac 1
xlf2 lfin 0 lf

.control
set num_threads=1
ac dec 20 1e3 1e10
let gd = db(v(xa.dum))
let gx = db(v(xa.x))
let gp = db(v(out2))
meas ac follower_peak_db max gd
meas ac follower_bw_hz when gd=-3 fall=1
meas ac replica_peak_db max gx
meas ac replica_bw_hz when gx=-3 fall=1
meas ac park_peak_db max gp
meas ac park_dc_db find gp at=1e3
let zc = abs(v(out3))
meas ac zc10 find zc at=1e7
let out_cap_ff = 1/(2*3.14159265*1e7*zc10)*1e15
print out_cap_ff
let ylfr = real(-i(vlf))
let ylfi = imag(-i(vlf))
meas ac yre find ylfr at=1e8
meas ac yim1k find ylfi at=1e3
meas ac yim1g find ylfi at=1e9
let lf_r_kohm = 1/yre*1e-3
let lf_c_total_pf = yim1k/(2*3.14159265*1e3)*1e12
let lf_c2_eff_ff = yim1g/(2*3.14159265*1e9)*1e15
print lf_r_kohm lf_c_total_pf lf_c2_eff_ff
.endc
.end
