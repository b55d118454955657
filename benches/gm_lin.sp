ZARDI Gm cell large-signal transconductance

.include "$ROOT/benches/supply_dc.inc"
.include "$ROOT/benches/core_env.inc"

* CORE
xcore inp inn outp outn vcmo rst rstb hold holdb vrn vrp ibias vbp vbpc vicm
+ vcmfb vcmfb xa xb ya yb xa xb ya yb vdd vdd vdd 0 zardi_core
.include "$ROOT/ip/zardi_core.spice"

* OUTPUTS HELD AT VCMO
* The output currents are read in the holding sources, because the extracted core's devices
* cannot be probed. The reset gate and the input short are open.
vdiff vdiff 0 0
vrst rst0 0 0
rrst rst0 rst 100
rhold rst0 hold 100
rholdb rstb0 holdb 100
vrstb rstb0 0 {vdd}
rrstb rstb0 rstb 100
ehold vhold 0 vcmo 0 1
vop outp vhold 0
von outn vhold 0

.control
set num_threads=1
save i(vop) i(von)
dc vdiff -0.004 0.064 0.004
let idiff = i(vop) - i(von)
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
