zardi_drv: non-overlap gaps between gate crossings, DAC conversion of one held input
.param edge = 100p

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp_s 0 0.8
vrefn refn_s 0 0.4
vvcm vcm_s 0 0.6
vvcmo vcmo_s 0 0.62
rrefp refp_s vrefp 50
rrefn refn_s vrefn 50
rvcm vcm_s vcm 50
rvcmo vcmo_s vcmo 100

* HELD INTEGRATOR OUTPUTS
* 280.47 mV differential is code 179.5, so trials 179 and 180 lie half an LSB either side.
.param vhalf = {0.5 * 0.4 * 179.5 / 256}
vvip vip_s 0 {0.62 + vhalf}
vvin vin_s 0 {0.62 - vhalf}
rvip vip_s vip 100
rvin vin_s vin 100
cvip vip 0 2.3p
cvin vin 0 2.3p
vtsel tsel 0 0
ratp atp 0 10k
ratn atn 0 10k

* CLOCK
vclk clks 0 pulse(0 {vdd} 0 {edge} {edge} {5n-edge} 10n)
rclk clks clk 300

* LOGIC-LEVEL CONTROLS
* The run starts with the DAC in reset, as the SAR holds it out of rst_n, because floating
* top plates have no DC solution. The integrator reset and the input short open at 0.1 ns.
* From 40 ns: rejoin, inputs shorted at 50, sample at 55, then the trial register of a
* conversion to 179 (10110011) stepping on the falling edges, and the reset at 135.
vrsti rsti 0 pwl(0 {vdd} 0.1n {vdd} {0.1n+edge} 0 55n 0 {55n+edge} {vdd})
vhold hold 0 pwl(0 {vdd} 0.1n {vdd} {0.1n+edge} 0 50n 0 {50n+edge} {vdd})
vrstd rstd 0 pwl(0 {vdd} 40n {vdd} {40n+edge} 0 135n 0 {135n+edge} {vdd})
vtop top 0 pwl(0 {vdd} 55n {vdd} {55n+edge} 0 135n 0 {135n+edge} {vdd})
vsmp smp 0 pwl(0 0 40n 0 {40n+edge} {vdd} 55n {vdd} {55n+edge} 0)
vcnv cnv 0 pwl(0 0 55n 0 {55n+edge} {vdd} 135n {vdd} {135n+edge} 0)
vb7 b7 0 pwl(0 0 55n 0 {55n+edge} {vdd})
vb6 b6 0 pwl(0 0 65n 0 {65n+edge} {vdd} 75n {vdd} {75n+edge} 0)
vb5 b5 0 pwl(0 0 75n 0 {75n+edge} {vdd})
vb4 b4 0 pwl(0 0 85n 0 {85n+edge} {vdd})
vb3 b3 0 pwl(0 0 95n 0 {95n+edge} {vdd} 105n {vdd} {105n+edge} 0)
vb2 b2 0 pwl(0 0 105n 0 {105n+edge} {vdd} 115n {vdd} {115n+edge} 0)
vb1 b1 0 pwl(0 0 115n 0 {115n+edge} {vdd})
vb0 b0 0 pwl(0 0 125n 0 {125n+edge} {vdd})

* DEVICE UNDER TEST
xdrv rsti rstd top smp cnv hold b7 b6 b5 b4 b3 b2 b1 b0 clk
+ g_rsti gb_rsti g_hold gb_hold g_rstd gb_rstd gb_top g_smp gb_smp
+ g_ref7 gb_ref7 g_ref6 gb_ref6 g_ref5 gb_ref5 g_ref4 gb_ref4
+ g_ref3 gb_ref3 g_ref2 gb_ref2 g_ref1 gb_ref1 g_ref0 gb_ref0
+ gb_zer7 gb_zer6 gb_zer5 gb_zer4 gb_zer3 gb_zer2 gb_zer1 gb_zer0 gb_zerd clkc
+ vddd 0 zardi_drv

* LOADS
* The DAC and comparator as in the converter.
xdac vip vin atp atn tsel topp topn vrefp vrefn vcm vcmo g_smp gb_smp g_rstd gb_rstd gb_top
+ g_ref7 gb_ref7 g_ref6 gb_ref6 g_ref5 gb_ref5 g_ref4 gb_ref4
+ g_ref3 gb_ref3 g_ref2 gb_ref2 g_ref1 gb_ref1 g_ref0 gb_ref0
+ gb_zer7 gb_zer6 gb_zer5 gb_zer4 gb_zer3 gb_zer2 gb_zer1 gb_zer0 gb_zerd vdd 0 zardi_dac
xcomp topp topn clkc cmp cmpb vdd 0 zardi_comp
* Integrator reset gate of zardi_intcap, its channel held at the output common mode
xrstn outp_r g_rsti outn_r 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=8.8p ad=7.6p ps=53.52u pd=43.04u
xrstp outp_r gb_rsti outn_r vdd sg13_lv_pmos w=80u l=0.13u ng=16 as=16.4p ad=15.2p ps=96.56u pd=86.08u
rrstp vcmo outp_r 1k
rrstn vcmo outn_r 1k
* Input short of zardi_gm_stack and its charge dummies behind the squarer's 2 kohm
xshort inp_h g_hold inn_h 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=5p ad=3.8p ps=32u pd=21.52u
xshortdp inp_h gb_hold inp_h 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.1p ad=1.9p ps=20.62u pd=10.38u
xshortdn inn_h gb_hold inn_h 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.1p ad=1.9p ps=20.62u pd=10.38u
rshortp vcmo inp_h 2k
rshortn vcmo inn_h 2k
ccmp cmp 0 5f
ccmpb cmpb 0 5f

.control
set num_threads=1
save v(vdd) g_rsti gb_rsti g_hold g_rstd gb_rstd gb_top g_smp gb_smp g_ref7 gb_ref7 g_ref6 gb_ref6
+ g_ref5 gb_ref5 g_ref0 gb_ref0 gb_zer7 gb_zer6 gb_zer5 gb_zer4 gb_zer0 gb_zerd
+ topp topn cmp i(vddd)
tran 5p 145n 0 20p
meas tran vsup find v(vdd) at=1n
let vh = vsup / 2

* 40 NS: DAC RESET OPENS, THEN THE INPUT SWITCHES CLOSE
let t0 = 39.5n
meas tran p1 when v(g_rstd)=$&vh fall=1 td=$&t0
meas tran p2 when v(gb_rstd)=$&vh rise=1 td=$&t0
meas tran d1 when v(g_smp)=$&vh rise=1 td=$&t0
meas tran d2 when v(gb_smp)=$&vh fall=1 td=$&t0
let nov_rstd_smp = min(d1, d2) - max(p1, p2)

* 0.1 NS: INTEGRATOR RESET OPENS, THEN THE INPUT SHORT
meas tran a1 when v(g_rsti)=$&vh fall=1
meas tran a2 when v(gb_rsti)=$&vh rise=1
meas tran a3 when v(g_hold)=$&vh fall=1
let nov_rsti_hold = a3 - max(a1, a2)

* 55 NS: TOP PLATES OPEN, THEN THE INPUT SWITCHES, THEN THE TRIAL AND THE INTEGRATOR RESET
let t0 = 54.5n
meas tran h1 when v(gb_top)=$&vh rise=1 td=$&t0
meas tran q1 when v(g_smp)=$&vh fall=1 td=$&t0
meas tran q2 when v(gb_smp)=$&vh rise=1 td=$&t0
meas tran e1 when v(g_ref7)=$&vh rise=1 td=$&t0
meas tran e2 when v(gb_ref7)=$&vh fall=1 td=$&t0
meas tran e3 when v(gb_zer6)=$&vh fall=1 td=$&t0
meas tran e4 when v(gb_zer0)=$&vh fall=1 td=$&t0
meas tran e5 when v(gb_zerd)=$&vh fall=1 td=$&t0
meas tran e6 when v(g_rsti)=$&vh rise=1 td=$&t0
meas tran e7 when v(gb_rsti)=$&vh fall=1 td=$&t0
let smp_open = max(q1, q2)
let nov_top_smp = min(q1, q2) - h1
let nov_smp_ref = min(min(e1, e2), min(e3, min(e4, e5))) - smp_open
let nov_smp_rsti = min(e6, e7) - smp_open

* 50 NS: INPUT SHORT CLOSES
let t0 = 49.5n
meas tran k1 when v(g_hold)=$&vh rise=1 td=$&t0
let hold_to_top = h1 - k1

* 75 NS: BIT 6 SWAPS FROM ITS REFERENCE TO VCM
let t0 = 74.5n
meas tran r1 when v(g_ref6)=$&vh fall=1 td=$&t0
meas tran r2 when v(gb_ref6)=$&vh rise=1 td=$&t0
meas tran s1 when v(gb_zer6)=$&vh fall=1 td=$&t0
let nov_ref_zer = s1 - max(r1, r2)

* 75 NS: BIT 5 SWAPS FROM VCM TO ITS REFERENCE
meas tran r3 when v(gb_zer5)=$&vh rise=1 td=$&t0
meas tran s2 when v(g_ref5)=$&vh rise=1 td=$&t0
meas tran s3 when v(gb_ref5)=$&vh fall=1 td=$&t0
let nov_zer_ref = min(s2, s3) - r3

* 135 NS: REFERENCE AND VCM GATES OFF, THEN THE DAC RESET
let t0 = 134.5n
meas tran f1 when v(g_ref7)=$&vh fall=1 td=$&t0
meas tran f2 when v(gb_ref7)=$&vh rise=1 td=$&t0
meas tran f3 when v(g_ref0)=$&vh fall=1 td=$&t0
meas tran f4 when v(gb_ref0)=$&vh rise=1 td=$&t0
meas tran f5 when v(gb_zer6)=$&vh rise=1 td=$&t0
meas tran f6 when v(gb_zerd)=$&vh rise=1 td=$&t0
meas tran g1 when v(g_rstd)=$&vh rise=1 td=$&t0
meas tran g2 when v(gb_rstd)=$&vh fall=1 td=$&t0
let ref_open = max(max(f1, f2), max(f3, max(f4, max(f5, f6))))
let nov_ref_rstd = min(g1, g2) - ref_open

* DAC CONVERSION
* Top-plate difference just before the compare edges of trials 180 (110 ns) and 179 (130 ns).
meas tran vp180 find v(topp) at=109.8n
meas tran vn180 find v(topn) at=109.8n
meas tran vp179 find v(topp) at=129.8n
meas tran vn179 find v(topn) at=129.8n
let v180 = vp180 - vn180
let v179 = vp179 - vn179
let step = v180 - v179
let held_code = 179 - v179 / step
let sign_ok = (v179 lt 0) & (v180 gt 0)

* COMPARATOR DECISIONS
* Each decision is checked against the sign of the top-plate difference just before its
* edge. Differences under half an attenuated LSB are skipped, because the DAC offset can
* put the held input that close to trial 179 or 180.
* The kick is the move of the top-plate difference 250 ps after the edge, taken where
* the difference is small, so that the attenuation by the pair's gate charge stays out.
let decision_errors = 0
let kick = 0
let n = 0
while n < 8
  let t_top = 59.8n + 10n * n
  let t_read = 64.5n + 10n * n
  meas tran c_read find v(cmp) at=$&t_read
  meas tran vp_top find v(topp) at=$&t_top
  meas tran vn_top find v(topn) at=$&t_top
  let v_top = vp_top - vn_top
  let t_kick = t_top + 0.45n
  meas tran vp_kick find v(topp) at=$&t_kick
  meas tran vn_kick find v(topn) at=$&t_kick
  if abs(v_top) lt 10m
    let kick = max(kick, abs(vp_kick - vn_kick - v_top))
  end
  let got = c_read gt vh
  let want = v_top gt 0
  if abs(v_top) gt 0.5 * step
    if got ne want
      let decision_errors = decision_errors + 1
    end
  end
  let n = n + 1
end

* POWER
meas tran i_drv avg i(vddd) from=35n to=135n
let power_uw = -i_drv * vsup * 1e6

* REPORT
let nov_rstd_smp_ps = nov_rstd_smp * 1e12
let nov_smp_ref_ps = nov_smp_ref * 1e12
let nov_smp_rsti_ps = nov_smp_rsti * 1e12
let nov_ref_zer_ps = nov_ref_zer * 1e12
let nov_zer_ref_ps = nov_zer_ref * 1e12
let nov_ref_rstd_ps = nov_ref_rstd * 1e12
let nov_top_smp_ps = nov_top_smp * 1e12
let nov_rsti_hold_ps = nov_rsti_hold * 1e12
let hold_to_top_ns = hold_to_top * 1e9
let gaps = vector(8)
let gaps[0] = nov_rstd_smp_ps
let gaps[1] = nov_smp_ref_ps
let gaps[2] = nov_smp_rsti_ps
let gaps[3] = nov_ref_zer_ps
let gaps[4] = nov_zer_ref_ps
let gaps[5] = nov_ref_rstd_ps
let gaps[6] = nov_top_smp_ps
let gaps[7] = nov_rsti_hold_ps
let nov_min_ps = vecmin(gaps)
let dac_v179_mv = v179 * 1e3
let dac_v180_mv = v180 * 1e3
let dac_step_mv = step * 1e3
echo "nov_rstd_smp_ps = $&nov_rstd_smp_ps"
echo "nov_smp_ref_ps = $&nov_smp_ref_ps"
echo "nov_smp_rsti_ps = $&nov_smp_rsti_ps"
echo "nov_ref_zer_ps = $&nov_ref_zer_ps"
echo "nov_zer_ref_ps = $&nov_zer_ref_ps"
echo "nov_ref_rstd_ps = $&nov_ref_rstd_ps"
echo "nov_top_smp_ps = $&nov_top_smp_ps"
echo "nov_rsti_hold_ps = $&nov_rsti_hold_ps"
echo "hold_to_top_ns = $&hold_to_top_ns"
echo "nov_min_ps = $&nov_min_ps"
echo "drv_power_uw = $&power_uw"
echo "dac_v179_mv = $&dac_v179_mv"
echo "dac_v180_mv = $&dac_v180_mv"
echo "dac_step_mv = $&dac_step_mv"
echo "dac_held_code = $&held_code"
echo "dac_sign_ok = $&sign_ok"
echo "drv_decision_errors = $&decision_errors"
let kick_mv = kick * 1e3
echo "drv_kick_mv = $&kick_mv"
.endc
.end
