ZARDI held offset of the integrator at zero input

.include "$ROOT/benches/supply_dc.inc"
.include "$ROOT/benches/core_env.inc"

* CORE
xcore inp inn outp outn vcmo rst rstb hold holdb vrn vrp ibias vbp vbpc vicm
+ vcmfb vcmfb xa xb ya yb xa xb ya yb vdd vdd vdd 0 zardi_core
.include "$ROOT/ip/zardi_core.spice"
.include "$ROOT/ip/zardi_bias.spice"
.include "$ROOT/ip/zardi_dac.spice"

* ZERO INPUT
vdiff vdiff 0 0

* RESET AND INPUT SHORT RELEASED AT 10 NS FOR ONE 50 NS WINDOW
vrst rst0 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rrst rst0 rst 100
rhold rst0 hold 100
rholdb rstb0 holdb 100
vrstb rstb0 0 pwl(0 0 10n 0 10.1n {vdd})
rrstb rstb0 rstb 100

.control
set num_threads=1
save v(outp) v(outn)
tran 20p 60n
let vod = v(outp) - v(outn)
meas tran vstart find vod at=9.9n
meas tran vheld find vod at=60n
let offset = vheld / 1.5625e-3
let reset_residual = vstart / 1.5625e-3
echo "reset_residual_lsb = $&reset_residual"
echo "offset_lsb = $&offset"
.endc
.end
