Kisqua phase detector timing into the pump's switch gates

.param vclk=1.0 dt=0
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vvclk vclk 0 {vclk}

* REFERENCE, through a pad-like driver on its own supply
vref rs 0 pulse(0 {vdd} 3n 30p 30p 1.97n 4n)
rref rs refin 50
xrefbuf ref refin vbench 0 sg13g2_buf_4
cw_ref ref 0 30f

* FEEDBACK, through a copy of div6_tspc's output stage as in the pump bench
vfb fs 0 pulse(0 {vclk} {3n+dt} 30p 30p 1.97n 4n)
rfb fs fbin 50
xfbpre fbn fbin vclk 0 sg13g2_inv_1
xfbr fbxp 0 vclk vclk sg13_lv_pmos w=16u l=0.13u ng=1 m=1
xfbp fb fbn fbxp vclk sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xfbc fb vclk fbx 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xfbn fbx fbn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
cw_fbcell fb 0 4f
cw_fb fb 0 25f

xdut ref fb up upb dn dnb vclk 0 pfd

* LOAD
* The pump, wired as in the macro (up to the sink, dn to the source), with out held at
* mid-window and the routes between the blocks.
iib vdd ibias 50u
vvref vref 0 0.6
vcal cal 0 0
vout out 0 0.6
xcp dn dnb up upb out cal vref ibias vdd 0 cp
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f

.options method=trap
.control
set num_threads=1
let th = 0.5

* ALIGNED EDGES
tran 2p 12n 0 5p
let thr = v(vdd)[0] / 2
meas tran tref when v(ref)=$&thr rise=2 > /dev/null
meas tran tfb when v(fb)=0.5 rise=2 > /dev/null
meas tran tqu when v(xdut.qu)=th rise=2 > /dev/null
meas tran tqd when v(xdut.qd)=th rise=2 > /dev/null
meas tran trst when v(xdut.rstb)=th fall=2 > /dev/null
meas tran tquf when v(xdut.qu)=th fall=2 > /dev/null
meas tran tup when v(up)=th rise=2 > /dev/null
meas tran tupb when v(upb)=th fall=2 > /dev/null
meas tran tdn when v(dn)=th rise=2 > /dev/null
meas tran tdnb when v(dnb)=th fall=2 > /dev/null
meas tran tupf when v(up)=th fall=2 > /dev/null
meas tran tupbr when v(upb)=th rise=2 > /dev/null
meas tran tdnf when v(dn)=th fall=2 > /dev/null
meas tran tdnbr when v(dnb)=th rise=2 > /dev/null
let clk_to_q_ps = (tqu - tref)*1e12
let reset_delay_ps = (trst - max(tqu, tqd))*1e12
let reset_to_q_ps = (tquf - trst)*1e12
let wup_min_ps = (tupf - tup)*1e12
let wdn_min_ps = (tdnf - tdn)*1e12
let wdnb_min_ps = (tdnbr - tdnb)*1e12
let input_skew_ps = ((tqd - tfb) - (tqu - tref))*1e12
let overlap_ps = (min(tupf, tdnbr) - max(tup, tdnb))*1e12
let up_skew_on_ps = (tupb - tup)*1e12
let up_skew_off_ps = (tupbr - tupf)*1e12
let dn_skew_on_ps = (tdnb - tdn)*1e12
let dn_skew_off_ps = (tdnbr - tdnf)*1e12
print clk_to_q_ps reset_delay_ps reset_to_q_ps wup_min_ps wdn_min_ps wdnb_min_ps input_skew_ps overlap_ps
print up_skew_on_ps up_skew_off_ps dn_skew_on_ps dn_skew_off_ps
set wmin = "$&wup_min_ps"

* LARGE ERRORS
* fb 1.5 ns late or early; the next cycles must still show one pulse of each, the long
* one on the leading side.
alterparam dt=1.5n
reset
tran 2p 20n 0 5p
meas tran wu_late trig v(up) val=0.5 rise=3 targ v(up) val=0.5 fall=3 > /dev/null
meas tran wd_late trig v(dn) val=0.5 rise=3 targ v(dn) val=0.5 fall=3 > /dev/null
set wul = "$&wu_late"
set wdl = "$&wd_late"
alterparam dt=-1.5n
reset
tran 2p 20n 0 5p
meas tran wu_early trig v(up) val=0.5 rise=3 targ v(up) val=0.5 fall=3 > /dev/null
meas tran wd_early trig v(dn) val=0.5 rise=3 targ v(dn) val=0.5 fall=3 > /dev/null
let wup_late_ps = ($wul)*1e12
let wdn_late_ps = ($wdl)*1e12
let wup_early_ps = wu_early*1e12
let wdn_early_ps = wd_early*1e12
print wup_late_ps wdn_late_ps wup_early_ps wdn_early_ps
.endc
.end
