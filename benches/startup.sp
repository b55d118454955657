ZARDI core start-up from a supply and bias ramp

* CORE
xcore inp inn outp outn vcmo rst rstb vrn vrp ibias vbp vbpc vicm vdd 0 zardi_core
.include "$ROOT/ip/zardi_core.spice"

.include "$ROOT/benches/startup_body.inc"
.end
