Kisqua charge pump static currents and matching over the window

.param vclk=1.00 uplev=0 dnlev=0 sel=1
.param vhold={sel==0 ? 0.3 : (sel==1 ? 0.6 : vdd-0.3)}

vdd vdd 0 {vdd}
vup up 0 {uplev*vclk}
vupb upb 0 {(1-uplev)*vclk}
vdn dn 0 {dnlev*vclk}
vdnb dnb 0 {(1-dnlev)*vclk}
vcal calh 0 0
vvref vref 0 0.6
iib vdd ibias 50u
vout out 0 {vhold}
xdut up upb dn dnb out calh vref ibias vdd 0 cp

.control
set num_threads=1
foreach s 0 1 2
  alterparam sel=$s

* BOTH OFF: LEAKAGE AND LOOP OFFSETS
  alterparam uplev=0
  alterparam dnlev=0
  reset
  op
  let a = i(vout)*1e9
  let b = (v(xdut.x) - v(out))*1e3
  let c = (v(xdut.dum) - v(out))*1e3
  set leak$s = "$&a"
  set xoff$s = "$&b"
  set doff$s = "$&c"
  let e = -i(vdd)*1e6
  set sup$s = "$&e"

* BOTH ON: THE DIFFERENCE
  alterparam uplev=1
  alterparam dnlev=1
  reset
  op
  let a = i(vout)*1e6
  set diff$s = "$&a"

* UP ALONE AND DN ALONE
  alterparam uplev=1
  alterparam dnlev=0
  reset
  op
  let a = i(vout)*1e6
  set up$s = "$&a"
  alterparam uplev=0
  alterparam dnlev=1
  reset
  op
  let a = -i(vout)*1e6
  set dn$s = "$&a"
end

let dc_up_ua_0p3 = $up0
let dc_dn_ua_0p3 = $dn0
let dc_up_ua_0p6 = $up1
let dc_dn_ua_0p6 = $dn1
let dc_up_ua_top = $up2
let dc_dn_ua_top = $dn2
let dc_mismatch_pct_0p3 = 100*($diff0)/((dc_up_ua_0p3 + dc_dn_ua_0p3)/2)
let dc_mismatch_pct_0p6 = 100*($diff1)/((dc_up_ua_0p6 + dc_dn_ua_0p6)/2)
let dc_mismatch_pct_top = 100*($diff2)/((dc_up_ua_top + dc_dn_ua_top)/2)
let dc_leak_na_0p3 = $leak0
let dc_leak_na_0p6 = $leak1
let dc_leak_na_top = $leak2
let replica_offset_mv_max = max(max(abs($xoff0), abs($xoff1)), abs($xoff2))
let dummy_offset_mv_max = max(max(abs($doff0), abs($doff1)), abs($doff2))
print dc_up_ua_0p3 dc_dn_ua_0p3 dc_up_ua_0p6 dc_dn_ua_0p6 dc_up_ua_top dc_dn_ua_top
print dc_mismatch_pct_0p3 dc_mismatch_pct_0p6 dc_mismatch_pct_top
let supply_ua = $sup1
print dc_leak_na_0p3 dc_leak_na_0p6 dc_leak_na_top replica_offset_mv_max dummy_offset_mv_max supply_ua
.endc
.end
