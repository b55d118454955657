ZARDI model: Gm cell transfer, output conductance and input pole

.include "$ROOT/benches/supply_dc.inc"
.include "$ROOT/benches/core_env.inc"

* CORE
xcore inp inn outp outn vcmo rst rstb hold holdb vrn vrp ibias vbp vbpc vicm
+ vcmfb vcmfb xa xb ya yb xa xb ya yb vdd vdd vdd 0 zardi_core

* INPUT
.param vinput = 0
.param shorted = 0
vdiff vdiff 0 dc {vinput} ac 1

* OUTPUTS HELD ABOUT VCMO
* The output currents are read in the holding sources. vod sets the held difference.
vod vod 0 0
bholdp vholdp 0 v = v(vcmo) + 0.5 * v(vod)
bholdn vholdn 0 v = v(vcmo) - 0.5 * v(vod)
vop outp vholdp 0
von outn vholdn 0

* RESET OPEN, INPUT SHORT OPEN UNTIL THE LAST RUN
vrst rst0 0 0
rrst rst0 rst 100
vrstb rstb0 0 {vdd}
rrstb rstb0 rstb 100
vhold hold0 0 {vdd * shorted}
rhold hold0 hold 100
vholdb holdb0 0 {vdd * (1 - shorted)}
rholdb holdb0 holdb 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vop) i(von) v(inp) v(inn)

* TRANSFER
dc vdiff -0.064 0.064 0.002
let idiff = i(vop) - i(von)
wrdata model_gm_vid.txt idiff

* OUTPUT CONDUCTANCE
dc vod -0.1 0.4 0.02
let idiff = i(vop) - i(von)
wrdata model_gm_vod.txt idiff

* INPUT POLE
ac dec 10 1e7 3e9
let hre = real(v(inp) - v(inn))
let him = imag(v(inp) - v(inn))
wrdata model_gm_ac.txt hre him

* INPUT LEFT BY THE CLOSED SHORT
alterparam vinput = 0.03
alterparam shorted = 1
reset
op
let ratio = (v(inp) - v(inn)) / 0.03
echo "short_ratio = $&ratio"
echo "model_gm_done = 1"
.endc
.end
