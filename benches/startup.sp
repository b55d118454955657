ZARDI core start-up from a supply and bias ramp

.include "$ROOT/benches/startup_body.inc"
.include "$ROOT/ip/zardi_core.spice"
.end
