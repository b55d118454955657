ZARDI Gm cell large-signal transconductance

.include "$ROOT/benches/supply_dc.inc"
.include "$ROOT/benches/core_env.inc"

* CORE
xcore inp inn outp outn vcmo rst rstb vrn vrp ibias vbp vbpc vicm vdd 0 zardi_core
.include "$ROOT/ip/zardi_core.spice"

* RESET HELD
* The reset gate carries the differential current, so both outputs stay near vcmo at every input.
vdiff vdiff 0 0
vrst rst0 0 {vdd}
rrst rst0 rst 100
vrstb rstb0 0 0
rrstb rstb0 rstb 100

.control
set num_threads=1
save @n.xcore.xgm.xstack.xmncas1.nsg13_lv_nmos[ids] @n.xcore.xgm.xstack.xmncas2.nsg13_lv_nmos[ids]
dc vdiff -0.004 0.064 0.004
let idiff = @n.xcore.xgm.xstack.xmncas1.nsg13_lv_nmos[ids] - @n.xcore.xgm.xstack.xmncas2.nsg13_lv_nmos[ids]
meas dc i0 find idiff at=0
meas dc ismall find idiff at=0.004
meas dc ifull find idiff at=0.06
let gsmall = (ismall - i0) / 0.004
let gfull = (ifull - i0) / 0.06
let drop = 100 * (1 - gfull / gsmall)
let gsmall_us = 1e6 * gsmall
if gsmall > 1e-5
  echo "gm1_us = $&gsmall_us"
  echo "gm1_drop_pct = $&drop"
end
.endc
.end
