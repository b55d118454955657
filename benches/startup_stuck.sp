ZARDI core start-up with the CMFB output stuck at vdd

* A deliberate fault: 1 kohm from vcmfb to vdd holds the Gm cell's PMOS sources off, and the
* start-up bench must then withhold cm_err_mv.
rstuck vcmfb vdd 1k

.include "$ROOT/benches/startup_body.inc"
.include "$ROOT/ip/zardi_core.spice"
.end
