Kisqua phase detector timing into copies of the pump's input gates

.param vclk=1.0 dt=0
vdd vdd 0 {vdd}
vvclk vclk 0 {vclk}
vref rs 0 pulse(0 {vdd} 3n 30p 30p 1.97n 4n)
rref rs ref 100
vfb fs 0 pulse(0 {vclk} {3n+dt} 30p 30p 1.97n 4n)
rfb fs fb 100
xdut ref fb up upb dn dnb vclk 0 pfd

* LOADS
* The pump's first gate on each input: 1 um NMOS, 1.5 um PMOS on vdd.
.subckt gate a vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
.ends
xl1 up vdd 0 gate
xl2 upb vdd 0 gate
xl3 dn vdd 0 gate
xl4 dnb vdd 0 gate

.options method=trap
.control
set num_threads=1
let th = 0.475

* ALIGNED EDGES
tran 1p 12n
meas tran tref when v(ref)=0.6 rise=2
meas tran tfb when v(fb)=0.475 rise=2
meas tran tqu when v(xdut.qu)=th rise=2
meas tran tqd when v(xdut.qd)=th rise=2
meas tran trst when v(xdut.rstb)=th fall=2
meas tran tquf when v(xdut.qu)=th fall=2
meas tran tup when v(up)=th rise=2
meas tran tupb when v(upb)=th fall=2
meas tran tdn when v(dn)=th rise=2
meas tran tdnb when v(dnb)=th fall=2
meas tran tupf when v(up)=th fall=2
meas tran tupbr when v(upb)=th rise=2
meas tran tdnf when v(dn)=th fall=2
meas tran tdnbr when v(dnb)=th rise=2
let clk_to_q_ps = (tqu - tref)*1e12
let reset_delay_ps = (trst - max(tqu, tqd))*1e12
let reset_to_q_ps = (tquf - trst)*1e12
let wup_min_ps = (tupf - tup)*1e12
let wdn_min_ps = (tdnf - tdn)*1e12
let ref_fb_skew_ps = ((tdn - tfb) - (tup - tref))*1e12
let up_skew_on_ps = (tupb - tup)*1e12
let up_skew_off_ps = (tupbr - tupf)*1e12
let dn_skew_on_ps = (tdnb - tdn)*1e12
let dn_skew_off_ps = (tdnbr - tdnf)*1e12
print clk_to_q_ps reset_delay_ps reset_to_q_ps wup_min_ps wdn_min_ps ref_fb_skew_ps
print up_skew_on_ps up_skew_off_ps dn_skew_on_ps dn_skew_off_ps
set wmin = "$&wup_min_ps"

* LARGE ERRORS
* fb 1.5 ns late or early; the next cycles must still show one pulse of each, the long
* one on the leading side.
alterparam dt=1.5n
reset
tran 1p 20n
meas tran wu_late trig v(up) val=0.475 rise=3 targ v(up) val=0.475 fall=3
meas tran wd_late trig v(dn) val=0.475 rise=3 targ v(dn) val=0.475 fall=3
set wul = "$&wu_late"
set wdl = "$&wd_late"
alterparam dt=-1.5n
reset
tran 1p 20n
meas tran wu_early trig v(up) val=0.475 rise=3 targ v(up) val=0.475 fall=3
meas tran wd_early trig v(dn) val=0.475 rise=3 targ v(dn) val=0.475 fall=3
let wup_late_ps = ($wul)*1e12
let wdn_late_ps = ($wdl)*1e12
let wup_early_ps = wu_early*1e12
let wdn_early_ps = wd_early*1e12
print wup_late_ps wdn_late_ps wup_early_ps wdn_early_ps
.endc
.end
