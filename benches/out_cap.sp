ZARDI integrator output current and capacitance over the swing

.include "$ROOT/benches/supply_dc.inc"
.include "$ROOT/benches/core_env.inc"

* CORE
xcore inp inn outp outn vcmo rst rstb hold holdb vrn vrp ibias vbp vbpc vicm
+ vcmfb vcmfb xa xb ya yb xa xb ya yb vdd vdd vdd 0 zardi_core
.include "$ROOT/ip/zardi_core.spice"

* FULL-SCALE DC INPUT, RESET AND INPUT SHORT OPEN
vdiff vdiff 0 30m
vrst rst0 0 0
rrst rst0 rst 100
rhold rst0 hold 100
rholdb rstb0 holdb 100
vrstb rstb0 0 {vdd}
rrstb rstb0 rstb 100

* OUTPUTS FORCED AT VCMO +/- VOD/2
* The forcing sources carry the output currents and, with the AC step on vod, the
* admittance of each output.
vod vod 0 0 ac 1
ecmh vcmh 0 vcmo 0 1
eop outp_f vcmh vod 0 0.5
eon outn_f vcmh vod 0 -0.5
vop outp_f outp 0
von outn_f outn 0

.control
set num_threads=1

* FIRST POINT AT VOD = 0
op
let id = 1e6 * (i(vop) - i(von)) / 2
set id0 = "$&id"
ac lin 1 10meg 10meg
let cp = 1e15 * 2 * imag(i(vop)) / (2 * pi * 10e6)
let cn = -1e15 * 2 * imag(i(von)) / (2 * pi * 10e6)
set cp0 = "$&cp"
set cn0 = "$&cn"

* STEPS TO VOD = 240 MV
* The operating point is lost in a single jump to the window edge, and at 280 mV even in steps.
foreach v 0.04 0.08 0.12 0.16 0.2 0.24
  alter vod dc = $v
  op
  let id = 1e6 * (i(vop) - i(von)) / 2
  set idv = "$&id"
  ac lin 1 10meg 10meg
  let cp = 1e15 * 2 * imag(i(vop)) / (2 * pi * 10e6)
  let cn = -1e15 * 2 * imag(i(von)) / (2 * pi * 10e6)
  echo "step vod=$v idiff_ua=$idv cap_rising_ff=$&cp cap_falling_ff=$&cn"
end

let csum_change = 100 * ((cp + cn) / ($cp0 + $cn0) - 1)
let idiff_change = 100 * ($idv / $id0 - 1)
if abs($idv) > 1
  echo "cap_rising_vod0_ff = $cp0"
  echo "cap_rising_vod240_ff = $&cp"
  echo "cap_falling_vod0_ff = $cn0"
  echo "cap_falling_vod240_ff = $&cn"
  echo "cap_sum_change_pct = $&csum_change"
  echo "idiff_change_pct = $&idiff_change"
end
.endc
.end
