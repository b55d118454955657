ZARDI core start-up with the CMFB output stuck at vdd

* CORE WITH VCMFB STUCK
* A deliberate fault: 1 kohm from vcmfb to vdd holds the Gm cell's PMOS sources off, and the
* start-up bench must then withhold cm_err_mv. The instance names follow zardi_core, so
* the start-up body probes the same nodes.
.subckt startup_stuck_core inp inn outp outn vcmo rst rstb vrn vrp vbn vbp vbpc vicm vdd vss
xgm inp inn outp outn vcmfb vrn vrp vbn vbp vbpc vdd vss zardi_gm
xcmfb outp outn vcmo vcmfb vbn vbpc vicm vdd vss zardi_cmfb
xcap outp outn vcmo rst rstb vdd vss zardi_intcap
rstuck vcmfb vdd 1k
.ends startup_stuck_core
xcore inp inn outp outn vcmo rst rstb vrn vrp ibias vbp vbpc vicm vdd 0 startup_stuck_core

.include "$ROOT/benches/startup_body.inc"
.end
