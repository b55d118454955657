ZARDI Gm stack operating point

* SUPPLY, BIAS AND REFERENCES
vsup vdd 0 {vdd}
ibias vdd ibias 10u
vrefp0 vrefp0 0 0.8
rrefp vrefp0 vrefp 50
vrefn0 vrefn0 0 0.4
rrefn vrefn0 vrefn 50
vcm0 vcm0 0 0.6
rcm vcm0 vcm 50
xbias ibias vicm vrn vrp vcmo vbp vbpc vdd 0 zardi_bias

* SQUARER MODEL
.param vod_in=0
ecm incm 0 vicm 0 1
ep srcp incm vdiff 0 0.5
en srcn incm vdiff 0 -0.5
vdiff vdiff 0 {vod_in}
rsp srcp inp 2k
csp inp 0 100f
rsn srcn inn 2k
csn inn 0 100f

* CORE
vrst rst0 0 0
rrst rst0 rst 10
vrstb rstb0 0 {vdd}
rrstb rstb0 rstb 10
xcore inp inn outp outn vcmo rst rstb vrn vrp ibias vbp vbpc vdd 0 zardi_core
.include "$ROOT/ip/zardi_core.spice"

* DAC JOINED
vhi hi0 0 {vdd}
rhi hi0 hi 10
vlo lo0 0 0
rlo lo0 lo 10
rat vcm at 1k
xdac outp outn at at lo topp topn vrefp vrefn vcm vcmo hi lo lo hi lo
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ hi hi hi hi hi hi hi hi hi vdd 0 zardi_dac

.control
set num_threads=1
save all @n.xcore.xgm.xmin1.nsg13_lv_nmos[gm] @n.xcore.xgm.xmtail1.nsg13_lv_nmos[ids] @n.xcore.xgm.xmin1.nsg13_lv_nmos[ids] @n.xcore.xgm.xmsrc1.nsg13_lv_pmos[ids] @n.xcore.xgm.xmpcas1.nsg13_lv_pmos[ids] @n.xcore.xgm.xmncas1.nsg13_lv_nmos[ids] @n.xcore.xcmfb.xmtail1.nsg13_lv_nmos[ids] @n.xcore.xcmfb.xmtail2.nsg13_lv_nmos[ids] @n.xcore.xcmfb.xmsense1.nsg13_lv_nmos[ids] @n.xcore.xcmfb.xmref1.nsg13_lv_nmos[ids] @n.xcore.xcmfb.xmdiode.nsg13_lv_pmos[ids] @n.xcore.xgm.xmtail1.nsg13_lv_nmos[vds] @n.xcore.xgm.xmin1.nsg13_lv_nmos[vds] @n.xcore.xgm.xmsrc1.nsg13_lv_pmos[vds] @n.xcore.xgm.xmpcas1.nsg13_lv_pmos[vds] @n.xcore.xgm.xmncas1.nsg13_lv_nmos[vds] @n.xcore.xcmfb.xmtail1.nsg13_lv_nmos[vds] @n.xcore.xcmfb.xmtail2.nsg13_lv_nmos[vds] @n.xcore.xcmfb.xmsense1.nsg13_lv_nmos[vds] @n.xcore.xcmfb.xmref1.nsg13_lv_nmos[vds] @n.xcore.xcmfb.xmdiode.nsg13_lv_pmos[vds]
op
print v(vicm) v(vrn) v(vrp) v(vcmo) v(vbp) v(vbpc) v(ibias)
print v(outp) v(outn) v(xcore.vcmfb) v(xcore.xgm.sa) v(xcore.xgm.xa) v(xcore.xgm.ya) v(xcore.xgm.gna) v(xcore.xgm.gpa)
print i(vsup)
print @n.xcore.xgm.xmin1.nsg13_lv_nmos[gm]
print @n.xcore.xgm.xmtail1.nsg13_lv_nmos[ids] @n.xcore.xgm.xmin1.nsg13_lv_nmos[ids] @n.xcore.xgm.xmsrc1.nsg13_lv_pmos[ids] @n.xcore.xgm.xmpcas1.nsg13_lv_pmos[ids] @n.xcore.xgm.xmncas1.nsg13_lv_nmos[ids] @n.xcore.xcmfb.xmtail1.nsg13_lv_nmos[ids] @n.xcore.xcmfb.xmtail2.nsg13_lv_nmos[ids] @n.xcore.xcmfb.xmsense1.nsg13_lv_nmos[ids] @n.xcore.xcmfb.xmref1.nsg13_lv_nmos[ids] @n.xcore.xcmfb.xmdiode.nsg13_lv_pmos[ids]
print @n.xcore.xgm.xmtail1.nsg13_lv_nmos[vds] @n.xcore.xgm.xmin1.nsg13_lv_nmos[vds] @n.xcore.xgm.xmsrc1.nsg13_lv_pmos[vds] @n.xcore.xgm.xmpcas1.nsg13_lv_pmos[vds] @n.xcore.xgm.xmncas1.nsg13_lv_nmos[vds] @n.xcore.xcmfb.xmtail1.nsg13_lv_nmos[vds] @n.xcore.xcmfb.xmtail2.nsg13_lv_nmos[vds] @n.xcore.xcmfb.xmsense1.nsg13_lv_nmos[vds] @n.xcore.xcmfb.xmref1.nsg13_lv_nmos[vds] @n.xcore.xcmfb.xmdiode.nsg13_lv_pmos[vds]
.endc
.end
