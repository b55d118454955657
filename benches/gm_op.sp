ZARDI Gm stack operating point at the window edges

.include "$ROOT/benches/supply_dc.inc"
.include "$ROOT/benches/core_env.inc"

* CORE
xcore inp inn outp outn vcmo rst rstb hold holdb vrn vrp ibias vbp vbpc vicm
+ vcmfb vcmfb xa xb ya yb xa xb ya yb vdd vdd vdd 0 zardi_core
.include "$ROOT/ip/zardi_core.spice"

* DC SERVO
* It holds vod at vtarget, so each output sits at one edge of its window at vtarget = 400 mV.
vtarget vtarget 0 0
bservo vdiff 0 v=0.1*tanh(1e5*(v(vtarget)-v(outp)+v(outn)))

* RESET OPEN
vrst rst0 0 0
rrst rst0 rst 100
rhold rst0 hold 100
rholdb rstb0 holdb 100
vrstb rstb0 0 {vdd}
rrstb rstb0 rstb 100

.control
set num_threads=1

* VDS - VDSAT OF EVERY STACK DEVICE AT VOD = 0 AND 400 MV
save @n.xcore.xgm.xstack.xmtail1a.nsg13_lv_nmos[vds] @n.xcore.xgm.xstack.xmtail1a.nsg13_lv_nmos[vdss] @n.xcore.xgm.xstack.xmtail1a.nsg13_lv_nmos[ids]
save @n.xcore.xgm.xstack.xmtail2a.nsg13_lv_nmos[vds] @n.xcore.xgm.xstack.xmtail2a.nsg13_lv_nmos[vdss] @n.xcore.xgm.xstack.xmtail2a.nsg13_lv_nmos[ids]
save @n.xcore.xgm.xstack.xmin1a.nsg13_lv_nmos[vds] @n.xcore.xgm.xstack.xmin1a.nsg13_lv_nmos[vdss] @n.xcore.xgm.xstack.xmin1a.nsg13_lv_nmos[ids]
save @n.xcore.xgm.xstack.xmin2a.nsg13_lv_nmos[vds] @n.xcore.xgm.xstack.xmin2a.nsg13_lv_nmos[vdss] @n.xcore.xgm.xstack.xmin2a.nsg13_lv_nmos[ids]
save @n.xcore.xgm.xstack.xmncas1.nsg13_lv_nmos[vds] @n.xcore.xgm.xstack.xmncas1.nsg13_lv_nmos[vdss] @n.xcore.xgm.xstack.xmncas1.nsg13_lv_nmos[ids]
save @n.xcore.xgm.xstack.xmncas2.nsg13_lv_nmos[vds] @n.xcore.xgm.xstack.xmncas2.nsg13_lv_nmos[vdss] @n.xcore.xgm.xstack.xmncas2.nsg13_lv_nmos[ids]
save @n.xcore.xgm.xstack.xmpcas1.nsg13_lv_pmos[vds] @n.xcore.xgm.xstack.xmpcas1.nsg13_lv_pmos[vdss] @n.xcore.xgm.xstack.xmpcas1.nsg13_lv_pmos[ids]
save @n.xcore.xgm.xstack.xmpcas2.nsg13_lv_pmos[vds] @n.xcore.xgm.xstack.xmpcas2.nsg13_lv_pmos[vdss] @n.xcore.xgm.xstack.xmpcas2.nsg13_lv_pmos[ids]
save @n.xcore.xgm.xstack.xmsrc1a.nsg13_lv_pmos[vds] @n.xcore.xgm.xstack.xmsrc1a.nsg13_lv_pmos[vdss] @n.xcore.xgm.xstack.xmsrc1a.nsg13_lv_pmos[ids]
save @n.xcore.xgm.xstack.xmsrc2a.nsg13_lv_pmos[vds] @n.xcore.xgm.xstack.xmsrc2a.nsg13_lv_pmos[vdss] @n.xcore.xgm.xstack.xmsrc2a.nsg13_lv_pmos[ids]
save v(outp) v(outn) v(vcmo) i(vsup) v(xa) v(xb) v(ya) v(yb)
dc vtarget 0 0.4 0.4
if length(v(outp)) < 2
  echo "gm_op: sweep stopped early"
  quit
end
print v(outp) v(outn) v(vcmo) v(xa) v(xb) v(ya) v(yb)
let isup = -1e6 * i(vsup)
let isup0 = isup[0]
echo "supply_ua = $&isup0"
let m = 1000 * (abs(@n.xcore.xgm.xstack.xmtail1a.nsg13_lv_nmos[vds]) - abs(@n.xcore.xgm.xstack.xmtail1a.nsg13_lv_nmos[vdss]))
let mz = m[0]
let me = m[1]
echo "margin_xmtail1_vod0_mv = $&mz"
echo "margin_xmtail1_vod400_mv = $&me"
let m = 1000 * (abs(@n.xcore.xgm.xstack.xmtail2a.nsg13_lv_nmos[vds]) - abs(@n.xcore.xgm.xstack.xmtail2a.nsg13_lv_nmos[vdss]))
let mz = m[0]
let me = m[1]
echo "margin_xmtail2_vod0_mv = $&mz"
echo "margin_xmtail2_vod400_mv = $&me"
let m = 1000 * (abs(@n.xcore.xgm.xstack.xmin1a.nsg13_lv_nmos[vds]) - abs(@n.xcore.xgm.xstack.xmin1a.nsg13_lv_nmos[vdss]))
let mz = m[0]
let me = m[1]
echo "margin_xmin1_vod0_mv = $&mz"
echo "margin_xmin1_vod400_mv = $&me"
let m = 1000 * (abs(@n.xcore.xgm.xstack.xmin2a.nsg13_lv_nmos[vds]) - abs(@n.xcore.xgm.xstack.xmin2a.nsg13_lv_nmos[vdss]))
let mz = m[0]
let me = m[1]
echo "margin_xmin2_vod0_mv = $&mz"
echo "margin_xmin2_vod400_mv = $&me"
let m = 1000 * (abs(@n.xcore.xgm.xstack.xmncas1.nsg13_lv_nmos[vds]) - abs(@n.xcore.xgm.xstack.xmncas1.nsg13_lv_nmos[vdss]))
let mz = m[0]
let me = m[1]
echo "margin_xmncas1_vod0_mv = $&mz"
echo "margin_xmncas1_vod400_mv = $&me"
let m = 1000 * (abs(@n.xcore.xgm.xstack.xmncas2.nsg13_lv_nmos[vds]) - abs(@n.xcore.xgm.xstack.xmncas2.nsg13_lv_nmos[vdss]))
let mz = m[0]
let me = m[1]
echo "margin_xmncas2_vod0_mv = $&mz"
echo "margin_xmncas2_vod400_mv = $&me"
let m = 1000 * (abs(@n.xcore.xgm.xstack.xmpcas1.nsg13_lv_pmos[vds]) - abs(@n.xcore.xgm.xstack.xmpcas1.nsg13_lv_pmos[vdss]))
let mz = m[0]
let me = m[1]
echo "margin_xmpcas1_vod0_mv = $&mz"
echo "margin_xmpcas1_vod400_mv = $&me"
let m = 1000 * (abs(@n.xcore.xgm.xstack.xmpcas2.nsg13_lv_pmos[vds]) - abs(@n.xcore.xgm.xstack.xmpcas2.nsg13_lv_pmos[vdss]))
let mz = m[0]
let me = m[1]
echo "margin_xmpcas2_vod0_mv = $&mz"
echo "margin_xmpcas2_vod400_mv = $&me"
let m = 1000 * (abs(@n.xcore.xgm.xstack.xmsrc1a.nsg13_lv_pmos[vds]) - abs(@n.xcore.xgm.xstack.xmsrc1a.nsg13_lv_pmos[vdss]))
let mz = m[0]
let me = m[1]
echo "margin_xmsrc1_vod0_mv = $&mz"
echo "margin_xmsrc1_vod400_mv = $&me"
let m = 1000 * (abs(@n.xcore.xgm.xstack.xmsrc2a.nsg13_lv_pmos[vds]) - abs(@n.xcore.xgm.xstack.xmsrc2a.nsg13_lv_pmos[vdss]))
let mz = m[0]
let me = m[1]
echo "margin_xmsrc2_vod0_mv = $&mz"
echo "margin_xmsrc2_vod400_mv = $&me"
.endc
.end
