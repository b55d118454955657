zardi switches: on-conductance against signal level
* Each DAC switch is copied from ip/gen_dac.py at the size of one 16-unit group (bit 4)
* or, for the top-plate and input-select switches, at full size. The integrator reset
* gate is zardi_intcap itself, so the record follows its netlist. Every switch has 1 mV
* across it at the swept signal level and its gate at the on level.

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 0.6
vsig sig 0 0.6

* INPUT SWITCH (SMP), TRANSMISSION GATE
vsmp sig smp_b dc 1m
xsmpn sig vdd smp_b 0 sg13_lv_nmos w=2.56u l=0.3u ng=1 as=0.8704p ad=0.8704p ps=5.8u pd=5.8u
xsmpp sig 0 smp_b vdd sg13_lv_pmos w=3.84u l=0.13u ng=1 as=1.306p ad=1.306p ps=8.36u pd=8.36u

* DAC RESET, TRANSMISSION GATE
vrst sig rst_b dc 1m
xrstn sig vdd rst_b 0 sg13_lv_nmos w=1.6u l=0.3u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xrstp sig 0 rst_b vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* POSITIVE REFERENCE, PMOS
vrefp sig refp_b dc 1m
xrefp sig 0 refp_b vdd sg13_lv_pmos w=2.56u l=0.13u ng=1 as=0.8704p ad=0.8704p ps=5.8u pd=5.8u

* NEGATIVE REFERENCE, NMOS
vrefn sig refn_b dc 1m
xrefn sig vdd refn_b 0 sg13_lv_nmos w=1.92u l=0.13u ng=1 as=0.6528p ad=0.6528p ps=4.52u pd=4.52u

* MID-SCALE, PMOS WITH ITS WELL ON THE SIGNAL
vzer sig zer_b dc 1m
xzer sig 0 zer_b sig sg13_lv_pmos w=6.4u l=0.13u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u

* TOP PLATES, DIFFERENTIAL PMOS WITH ITS WELL ON VCM
vtop sig top_b dc 1m
xtop sig 0 top_b vcm sg13_lv_pmos w=40.00u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* INPUT SELECT, TRANSMISSION GATE
vsel sig sel_b dc 1m
xseln sig vdd sel_b 0 sg13_lv_nmos w=48.00u l=0.3u ng=10 as=10.56p ad=9.12p ps=62u pd=51.8u
xselp sig 0 sel_b vdd sg13_lv_pmos w=72.00u l=0.13u ng=15 as=14.4p ad=14.4p ps=82.8u pd=82.8u

* INTEGRATOR RESET GATE
vint sig int_b dc 1m
vrstb rstb 0 0
xint sig int_b vdd rstb vdd 0 zardi_intcap
.include "$ROOT/ip/zardi_intcap.spice"

.control
dc vsig 0.4 0.85 0.05
let level = v(sig)

* CONDUCTANCE AND UNIT TIME CONSTANT
* The time constant is that of one 2 fF unit capacitor on its share of a group switch.
let c_unit = 2f
let g_smp = -i(vsmp) / 1m
let g_rst = -i(vrst) / 1m
let g_refp = -i(vrefp) / 1m
let g_refn = -i(vrefn) / 1m
let g_zer = -i(vzer) / 1m
let g_top = -i(vtop) / 1m
let g_sel = -i(vsel) / 1m
let g_int = -i(vint) / 1m

let n = 0
while n < length(level)
  let v_mv = level[n] * 1000
  let smp_us = g_smp[n] * 1e6
  let rst_us = g_rst[n] * 1e6
  let refp_us = g_refp[n] * 1e6
  let refn_us = g_refn[n] * 1e6
  let zer_us = g_zer[n] * 1e6
  let top_us = g_top[n] * 1e6
  let sel_us = g_sel[n] * 1e6
  let int_us = g_int[n] * 1e6
  echo "level_mv $&v_mv smp $&smp_us rst $&rst_us refp $&refp_us refn $&refn_us zer $&zer_us top $&top_us sel $&sel_us int $&int_us"
  let n = n + 1
end

* FIGURES
* Index 0 is 0.40 V, so [1,9] is the 0.45 to 0.85 V span of the signal switches. Each
* reference and mid-scale switch is read at its own level.
let tau_smp_ps = c_unit * 16 / vecmin(g_smp[1,9]) * 1e12
let tau_rst_ps = c_unit * 16 / vecmin(g_rst[1,9]) * 1e12
let tau_refp_ps = c_unit * 16 / g_refp[8] * 1e12
let tau_refn_ps = c_unit * 16 / g_refn[0] * 1e12
let tau_zer_ps = c_unit * 16 / g_zer[4] * 1e12
let g_top_us = g_top[4] * 1e6
let g_sel_min_us = vecmin(g_sel[1,9]) * 1e6
echo "tau_smp_ps = $&tau_smp_ps"
echo "tau_rst_ps = $&tau_rst_ps"
echo "tau_refp_ps = $&tau_refp_ps"
echo "tau_refn_ps = $&tau_refn_ps"
echo "tau_zer_ps = $&tau_zer_ps"
echo "g_top_us = $&g_top_us"
echo "g_sel_min_us = $&g_sel_min_us"
let g_int_min_us = vecmin(g_int[1,9]) * 1e6
let r_int_max_ohm = 1 / vecmin(g_int[1,9])
echo "g_int_min_us = $&g_int_min_us"
echo "r_int_max_ohm = $&r_int_max_ohm"
.endc
.end
