ZARDI integrator droop at full scale

.include "$ROOT/benches/supply_dc.inc"
.include "$ROOT/benches/core_env.inc"

* CORE
xcore inp inn outp outn vcmo rst rstb hold holdb vrn vrp ibias vbp vbpc vicm
+ vcmfb vcmfb xa xb ya yb xa xb ya yb vdd vdd vdd 0 zardi_core
.include "$ROOT/ip/zardi_core.spice"
.include "$ROOT/ip/zardi_bias.spice"
.include "$ROOT/ip/zardi_dac.spice"

* FULL-SCALE DC INPUT
vdiff vdiff 0 30m

* RESET RELEASE AT 10 NS
* The input short stays open, so the input is settled at its DC level when the reset opens.
vrst rst0 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rrst rst0 rst 100
rhold hold 0 100
rholdb holdb vdd 100
vrstb rstb0 0 pwl(0 0 10n 0 10.1n {vdd})
rrstb rstb0 rstb 100

.control
set num_threads=1
save v(outp) v(outn)
tran 20p 62n
let vod = v(outp) - v(outn)
meas tran v1 find vod at=11n
meas tran v5 find vod at=15n
meas tran v50 find vod at=60n
meas tran vearly find vod at=13n
meas tran vlate find vod at=50n
let slope = (v5 - v1) / 4
let line0 = v1 - slope
let line50 = v1 + 49 * slope
let droop = 100 * (line50 - v50) / (line50 - line0)
let droop_size = abs(droop)
let held = 1000 * (v50 - line0)

* SLOPE AT THE START AND THE END OF THE WINDOW
let slope_start = 1000 * (v5 - vearly) / 2
let slope_end = 1000 * (v50 - vlate) / 10
let slope_rise = 100 * (slope_end / slope_start - 1)

* WINDOW FOR THE DATASHEET
wrdata droop_window.txt vod

* The output can also end above the line, where the gain error is as large with the
* other sign, so the row is judged on the size and the signed value is printed beside it.
if (line50 - line0) > 0.05
  echo "droop_pct = $&droop_size"
  echo "droop_signed_pct = $&droop"
  echo "held_mv = $&held"
  echo "slope_start_mv_ns = $&slope_start"
  echo "slope_end_mv_ns = $&slope_end"
  echo "slope_rise_pct = $&slope_rise"
end
.endc
.end
