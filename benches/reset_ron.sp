ZARDI integrator reset gate on-resistance against signal level

vsup vdd 0 {vdd}
vrst rst 0 {vdd}
vrstb rstb 0 0
vlevel level 0 0.6
vtestp level outp 0
vtestn outn level -1m
xcap outp outn rst rstb vdd 0 zardi_intcap
.include "$ROOT/ip/zardi_intcap.spice"

.control
set num_threads=1
dc vlevel 0.45 0.85 0.05
let ron = 1m / abs(i(vtestp))
print v(level) ron
meas dc ron_max max ron
echo "ron_max_ohm = $&ron_max"
.endc
.end
