ZARDI model: DAC trial levels and top-plate drift for one held input
.param edge = 100p
.param vheld = 0.1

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
vvip vip_s 0 {0.62 + vheld / 2}
vvin vin_s 0 {0.62 - vheld / 2}
rvip vip_s vip 100
rvin vin_s vin 100
cvip vip 0 2.3p
cvin vin 0 2.3p
ratp vcmo atp 100
ratn vcmo atn 100
rtsel tsel 0 1k

* CLOCK
vclk clks 0 pulse(0 {vdd} 0 {edge} {edge} {5n-edge} 10n)
rclk clks clk 300

* LOGIC-LEVEL CONTROLS
* The logic edges are 100 ps ramps through 1 kohm, as the SAR's bridges drive them in the
* channel, so the switch instants can be read from their mid-points. The input short
* opens at 0.1 ns with the integrator reset and closes at 20 ns. DAC reset to 10 ns,
* input switches from 10 ns, sampling at 25 ns. The trials on the
* falling edges from 25 ns are codes 0, 0, 128, 64, 32, 16, 8, 4, 2, 1 and 0 again, each
* read just before the compare edge that follows it. Code 0 is read twice because the
* first decision leaves a step on the floating top plates (kickback), which every later
* trial carries.
vrsti rsti_s 0 pwl(0 {vdd} 0.1n {vdd} {0.1n+edge} 0 25n 0 {25n+edge} {vdd})
vhold hold_s 0 pwl(0 {vdd} 0.1n {vdd} {0.1n+edge} 0 20n 0 {20n+edge} {vdd})
vrstd rstd_s 0 pwl(0 {vdd} 10n {vdd} {10n+edge} 0)
vtop top_s 0 pwl(0 {vdd} 25n {vdd} {25n+edge} 0)
vsmp smp_s 0 pwl(0 0 10n 0 {10n+edge} {vdd} 25n {vdd} {25n+edge} 0)
vcnv cnv_s 0 pwl(0 0 25n 0 {25n+edge} {vdd})
vb7 b7_s 0 pwl(0 0 45n 0 {45n+edge} {vdd} 55n {vdd} {55n+edge} 0)
vb6 b6_s 0 pwl(0 0 55n 0 {55n+edge} {vdd} 65n {vdd} {65n+edge} 0)
vb5 b5_s 0 pwl(0 0 65n 0 {65n+edge} {vdd} 75n {vdd} {75n+edge} 0)
vb4 b4_s 0 pwl(0 0 75n 0 {75n+edge} {vdd} 85n {vdd} {85n+edge} 0)
vb3 b3_s 0 pwl(0 0 85n 0 {85n+edge} {vdd} 95n {vdd} {95n+edge} 0)
vb2 b2_s 0 pwl(0 0 95n 0 {95n+edge} {vdd} 105n {vdd} {105n+edge} 0)
vb1 b1_s 0 pwl(0 0 105n 0 {105n+edge} {vdd} 115n {vdd} {115n+edge} 0)
vb0 b0_s 0 pwl(0 0 115n 0 {115n+edge} {vdd} 125n {vdd} {125n+edge} 0)

* LOGIC OUTPUT RESISTANCE
rrsti rsti_s rsti 1k
rhold hold_s hold 1k
rrstd rstd_s rstd 1k
rtop top_s top 1k
rsmp smp_s smp 1k
rcnv cnv_s cnv 1k
rb7 b7_s b7 1k
rb6 b6_s b6 1k
rb5 b5_s b5 1k
rb4 b4_s b4 1k
rb3 b3_s b3 1k
rb2 b2_s b2 1k
rb1 b1_s b1 1k
rb0 b0_s b0 1k

* DRIVERS
xdrv rsti rstd top smp cnv hold b7 b6 b5 b4 b3 b2 b1 b0 clk
+ g_rsti gb_rsti g_hold gb_hold g_rstd gb_rstd gb_top g_smp gb_smp
+ g_ref7 gb_ref7 g_ref6 gb_ref6 g_ref5 gb_ref5 g_ref4 gb_ref4
+ g_ref3 gb_ref3 g_ref2 gb_ref2 g_ref1 gb_ref1 g_ref0 gb_ref0
+ gb_zer7 gb_zer6 gb_zer5 gb_zer4 gb_zer3 gb_zer2 gb_zer1 gb_zer0 gb_zerd clkc
+ vddd 0 zardi_drv

* DAC AND COMPARATOR
xdac vip vin atp atn tsel topp topn vrefp vrefn vcm vcmo g_smp gb_smp g_rstd gb_rstd gb_top
+ g_ref7 gb_ref7 g_ref6 gb_ref6 g_ref5 gb_ref5 g_ref4 gb_ref4
+ g_ref3 gb_ref3 g_ref2 gb_ref2 g_ref1 gb_ref1 g_ref0 gb_ref0
+ gb_zer7 gb_zer6 gb_zer5 gb_zer4 gb_zer3 gb_zer2 gb_zer1 gb_zer0 gb_zerd vdd 0 zardi_dac
xcomp topp topn clkc cmp cmpb vdd 0 zardi_comp
ccmp cmp 0 5f
ccmpb cmpb 0 3f

* WIRING OF ZARDI_AFE
cwtopp topp 0 5f
cwtopn topn 0 5f
cwclkc clkc 0 10f

* CORE GATE LOADS
* As in the dac bench. They set the edges of g_rsti and g_hold, and so the window's ends.
xrstn outp_r g_rsti outn_r 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=8.8p ad=7.6p ps=53.52u pd=43.04u
xrstp outp_r gb_rsti outn_r vdd sg13_lv_pmos w=80u l=0.13u ng=16 as=16.4p ad=15.2p ps=96.56u pd=86.08u
rrstp vcmo outp_r 1k
rrstn vcmo outn_r 1k
xshort inp_h g_hold inn_h 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=5p ad=3.8p ps=32u pd=21.52u
xshortdp inp_h gb_hold inp_h 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.1p ad=1.9p ps=20.62u pd=10.38u
xshortdn inn_h gb_hold inn_h 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.1p ad=1.9p ps=20.62u pd=10.38u

* INPUT SHORT AGAINST THE SQUARER'S 2 KOHM
* 10 mV across the short from the Gm cell's input common mode, without the pin and gate
* capacitance, so the difference follows the short within about 50 ps. The window's ends
* are where it crosses 5 mV.
ibias vdd ibias 10u
xbias ibias vicm vrn vrp vcmo_bias vbp vbpc vdd 0 zardi_bias
bshp shp 0 v = v(vicm) + 5m
bshn shn 0 v = v(vicm) - 5m
rshortp shp inp_h 2k
rshortn shn inn_h 2k

.control
set num_threads=1
save topp topn vip vin vdd inp_h inn_h g_smp gb_smp gb_top
tran 10p 130n 0 50p
meas tran vsup find v(vdd) at=1n
let vh = vsup / 2
let vshort = v(inp_h) - v(inn_h)

* SWITCH INSTANTS AFTER THE MID-POINT OF THEIR LOGIC EDGE
meas tran t_open when vshort=5m rise=1 td=0.1n
meas tran t_close when vshort=5m fall=1 td=19.9n
meas tran t_smp_n when v(g_smp)=$&vh rise=1 td=9.9n
meas tran t_smp_p when v(gb_smp)=$&vh fall=1 td=9.9n
meas tran t_top when v(gb_top)=$&vh rise=1 td=24.9n
let open_delay = t_open - 0.15n
let close_delay = t_close - 20.05n
let rejoin_delay = min(t_smp_n, t_smp_p) - 10.05n
let sample_delay = t_top - 25.05n
echo "conv_open_delay = $&open_delay"
echo "conv_close_delay = $&close_delay"
echo "conv_rejoin_delay = $&rejoin_delay"
echo "conv_sample_delay = $&sample_delay"

* TRIAL READS
let vheld = v(vip) - v(vin)
let vtop = v(topp) - v(topn)
meas tran v_held find vheld at=24n
echo "conv_held = $&v_held"
let k = 0
while k < 11
  let t_read = 29.8n + 10n * k
  meas tran v_read find vtop at=$&t_read
  echo "conv_diff_$&k = $&v_read"
  let k = k + 1
end
.endc
.end
