ZARDI bias sink currents and branch currents with the core in reset

.include "$ROOT/benches/supply_dc.inc"
.include "$ROOT/benches/core_env.inc"

* CORE WITH ITS BRANCH SUPPLIES ON THEIR OWN SOURCES
xcore inp inn outp outn vcmo rst rstb hold holdb vrn vrp ibias vbp vbpc vicm
+ vcmfb vcmfb xa xb ya yb xa xb ya yb vdd_a vdd_b vdd 0 zardi_core
vbra vdd vdd_a 0
vbrb vdd vdd_b 0
.include "$ROOT/ip/zardi_core.spice"

* ZERO INPUT, RESET AND INPUT SHORT CLOSED
vdiff vdiff 0 0
vrst rst0 0 {vdd}
rrst rst0 rst 100
rhold rst0 hold 100
rholdb rstb0 holdb 100
vrstb rstb0 0 0
rrstb rstb0 rstb 100

.control
set num_threads=1
op

* BRANCHES AND THE REFERENCE
let x = 1e6 * abs(i(vbra))
echo "branch_a_ua = $&x"
let x = 1e6 * abs(i(vbrb))
echo "branch_b_ua = $&x"
let x = 1e3 * @n.xbias.xmref.nsg13_lv_nmos[vds]
echo "ref_vds_mv = $&x"
let x = 1e3 * @n.xcore.xgm.xstack.xmtail1a.nsg13_lv_nmos[vds]
echo "tail_vds_mv = $&x"
let x = 1e3 * (@n.xcore.xgm.xstack.xmtail1a.nsg13_lv_nmos[vds] - @n.xcore.xgm.xstack.xmtail1a.nsg13_lv_nmos[vdss])
echo "tail_margin_mv = $&x"

* SINKS ON THE REFERENCE LINE
let x = 1e6 * @n.xbias.xmpsink.nsg13_lv_nmos[ids]
echo "psink_ua = $&x"
let x = 1e6 * @n.xbias.xmcsink.nsg13_lv_nmos[ids]
echo "csink_ua = $&x"
let x = 1e6 * @n.xbias.xmtsink.nsg13_lv_nmos[ids]
echo "tsink_ua = $&x"
let x = 1e6 * @n.xbias.xmnsink.nsg13_lv_nmos[ids]
echo "nsink_ua = $&x"
let x = 1e6 * @n.xbias.xmpsnk.nsg13_lv_nmos[ids]
echo "psnk_ua = $&x"
let x = 1e6 * @n.xcore.xgm.xbp1.xmtail.nsg13_lv_nmos[ids]
echo "boostp_tail_ua = $&x"
let x = 1e6 * @n.xcore.xcmfb.xmtail1.nsg13_lv_nmos[ids]
echo "cmfb_tail_ua = $&x"

* LEVELS
let x = -1e6 * i(vsup)
echo "supply_ua = $&x"
let x = v(ibias)
echo "vbn_v = $&x"
let x = v(vicm)
echo "vicm_v = $&x"
let x = v(vrn)
echo "vrn_v = $&x"
let x = v(vrp)
echo "vrp_v = $&x"
let x = v(vcmo)
echo "vcmo_v = $&x"
let x = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcmo))
echo "cm_offset_mv = $&x"
.endc
.end
