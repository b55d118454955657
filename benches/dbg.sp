debug op
.include "$ROOT/benches/core_env.inc"

* CORE
xcore inp inn outp outn vcmo rst rstb vrn vrp ibias vbp vbpc vdd 0 zardi_core
.include "$ROOT/ip/zardi_core.spice"
vdiff vdiff 0 0
vrst rst0 0 0
rrst rst0 rst 100
vrstb rstb0 0 {vdd}
rrstb rstb0 rstb 100
.control
set num_threads=1
op
print v(vcmo) v(outp) v(outn) v(vrp) v(vrn) v(vbpc) v(xcore.vcmfb) v(xcore.xcmfb.cd) v(xcore.xcmfb.cdump) v(xcore.xgm.ya) v(xcore.xgm.sa) v(xcore.xcmfb.s1) v(xcore.xcmfb.s2)
print @n.xcore.xgm.xmtail1.nsg13_lv_nmos[ids] @n.xcore.xcmfb.xmtail1.nsg13_lv_nmos[ids] @n.xcore.xcmfb.xmtail2.nsg13_lv_nmos[ids] @n.xcore.xcmfb.xmdiode.nsg13_lv_pmos[ids] @n.xcore.xgm.xmsrc1.nsg13_lv_pmos[ids]
.endc
.end
