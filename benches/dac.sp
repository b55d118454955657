zardi_dac: transfer at six codes for one held input, and the test path at 150 mV
.param edge = 100p
.param vheld = 0.25
.param vtest = 0.15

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

* TEST PINS
* Pad and ESD capacitance behind the tester's 100 ohm, common mode on vcmo.
vatp atp_s 0 {0.62 + vtest / 2}
vatn atn_s 0 {0.62 - vtest / 2}
ratp atp_s atp 100
ratn atn_s atn 100
catp atp 0 1p
catn atn 0 1p
vtsel tsel_s 0 pwl(0 0 112n 0 {112n+edge} {vdd})
rtsel tsel_s tsel 1k

* CLOCK
vclk clks 0 pulse(0 {vdd} 0 {edge} {edge} {5n-edge} 10n)
rclk clks clk 300

* LOGIC-LEVEL CONTROLS
* First conversion from the DAC reset state: sample at 55 ns, then codes 0, 1, 64, 128,
* 192 and 255 on the falling edges from 55 ns. tsel is raised at 112 ns, the DAC resets at
* 135 ns, and the second conversion samples the test pins at 155 ns and applies codes 95, 96, 97,
* 64 and 128 from 155 ns.
vrsti rsti 0 pwl(0 {vdd} 0.1n {vdd} {0.1n+edge} 0 55n 0 {55n+edge} {vdd} 100n {vdd} {100n+edge} 0 155n 0 {155n+edge} {vdd})
vhold hold 0 pwl(0 {vdd} 0.1n {vdd} {0.1n+edge} 0 50n 0 {50n+edge} {vdd} 100n {vdd} {100n+edge} 0 150n 0 {150n+edge} {vdd})
vrstd rstd 0 pwl(0 {vdd} 40n {vdd} {40n+edge} 0 135n 0 {135n+edge} {vdd} 140n {vdd} {140n+edge} 0)
vtop top 0 pwl(0 {vdd} 55n {vdd} {55n+edge} 0 135n 0 {135n+edge} {vdd} 155n {vdd} {155n+edge} 0)
vsmp smp 0 pwl(0 0 40n 0 {40n+edge} {vdd} 55n {vdd} {55n+edge} 0 140n 0 {140n+edge} {vdd} 155n {vdd} {155n+edge} 0)
vcnv cnv 0 pwl(0 0 55n 0 {55n+edge} {vdd} 135n {vdd} {135n+edge} 0 155n 0 {155n+edge} {vdd})
vb7 b7 0 pwl(0 0 85n 0 {85n+edge} {vdd} 135n {vdd} {135n+edge} 0 195n 0 {195n+edge} {vdd})
vb6 b6 0 pwl(0 0 75n 0 {75n+edge} {vdd} 85n {vdd} {85n+edge} 0 95n 0 {95n+edge} {vdd} 135n {vdd} {135n+edge} 0
+ 155n 0 {155n+edge} {vdd} 195n {vdd} {195n+edge} 0)
vb5 b5 0 pwl(0 0 105n 0 {105n+edge} {vdd} 135n {vdd} {135n+edge} 0 165n 0 {165n+edge} {vdd} 185n {vdd} {185n+edge} 0)
vb4 b4 0 pwl(0 0 105n 0 {105n+edge} {vdd} 135n {vdd} {135n+edge} 0 155n 0 {155n+edge} {vdd} 165n {vdd} {165n+edge} 0)
vb3 b3 0 pwl(0 0 105n 0 {105n+edge} {vdd} 135n {vdd} {135n+edge} 0 155n 0 {155n+edge} {vdd} 165n {vdd} {165n+edge} 0)
vb2 b2 0 pwl(0 0 105n 0 {105n+edge} {vdd} 135n {vdd} {135n+edge} 0 155n 0 {155n+edge} {vdd} 165n {vdd} {165n+edge} 0)
vb1 b1 0 pwl(0 0 105n 0 {105n+edge} {vdd} 135n {vdd} {135n+edge} 0 155n 0 {155n+edge} {vdd} 165n {vdd} {165n+edge} 0)
vb0 b0 0 pwl(0 0 65n 0 {65n+edge} {vdd} 75n {vdd} {75n+edge} 0 105n 0 {105n+edge} {vdd} 135n {vdd} {135n+edge} 0
+ 155n 0 {155n+edge} {vdd} 165n {vdd} {165n+edge} 0 175n 0 {175n+edge} {vdd} 185n {vdd} {185n+edge} 0)

* DRIVERS
xdrv rsti rstd top smp cnv hold b7 b6 b5 b4 b3 b2 b1 b0 clk
+ g_rsti gb_rsti g_hold gb_hold g_rstd gb_rstd gb_top g_smp gb_smp
+ g_ref7 gb_ref7 g_ref6 gb_ref6 g_ref5 gb_ref5 g_ref4 gb_ref4
+ g_ref3 gb_ref3 g_ref2 gb_ref2 g_ref1 gb_ref1 g_ref0 gb_ref0
+ gb_zer7 gb_zer6 gb_zer5 gb_zer4 gb_zer3 gb_zer2 gb_zer1 gb_zer0 gb_zerd clkc
+ vddd 0 zardi_drv

* DEVICE UNDER TEST
xdac vip vin atp atn tsel topp topn vrefp vrefn vcm vcmo g_smp gb_smp g_rstd gb_rstd gb_top
+ g_ref7 gb_ref7 g_ref6 gb_ref6 g_ref5 gb_ref5 g_ref4 gb_ref4
+ g_ref3 gb_ref3 g_ref2 gb_ref2 g_ref1 gb_ref1 g_ref0 gb_ref0
+ gb_zer7 gb_zer6 gb_zer5 gb_zer4 gb_zer3 gb_zer2 gb_zer1 gb_zer0 gb_zerd vdd 0 zardi_dac

* LOADS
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
ccmpb cmpb 0 3f

.control
set num_threads=1
save v(vdd) topp topn vip_s vin_s
tran 5p 200n 0 20p
meas tran vsup find v(vdd) at=1n
meas tran vip_held find v(vip_s) at=1n
meas tran vin_held find v(vin_s) at=1n
let vheld = vip_held - vin_held

* TOP-PLATE DIFFERENCE BEFORE EACH COMPARE EDGE
let lsb = 0.4 / 256
let codes = vector(6)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 64
let codes[3] = 128
let codes[4] = 192
let codes[5] = 255
let diffs = vector(6)
let n = 0
while n < 6
  let t_read = 59.8n + 10n * n
  meas tran vp_read find v(topp) at=$&t_read
  meas tran vn_read find v(topn) at=$&t_read
  let diffs[n] = vp_read - vn_read
  let n = n + 1
end

* TRANSFER ERROR
* The top-plate parasitics scale the held input and the trial alike, so the gain is taken
* from the end points and the error is referred to the input.
let gain = (diffs[5] - diffs[0]) / (255 * lsb)
let expected = codes * lsb - vheld
let errors = diffs / gain - expected
let offset_lsb = errors[0] / lsb
let dac_err_lsb = vecmax(abs(errors)) / lsb

* TEST PATH
let t_read = 159.8n
meas tran tp95 find v(topp) at=$&t_read
meas tran tn95 find v(topn) at=$&t_read
let t_read = 169.8n
meas tran tp96 find v(topp) at=$&t_read
meas tran tn96 find v(topn) at=$&t_read
let t_read = 179.8n
meas tran tp97 find v(topp) at=$&t_read
meas tran tn97 find v(topn) at=$&t_read
let t_read = 189.8n
meas tran tp64 find v(topp) at=$&t_read
meas tran tn64 find v(topn) at=$&t_read
let t_read = 199.8n
meas tran tp128 find v(topp) at=$&t_read
meas tran tn128 find v(topn) at=$&t_read
let d95 = tp95 - tn95
let d96 = tp96 - tn96
let d97 = tp97 - tn97
let slope = (tp128 - tn128 - tp64 + tn64) / 64
let test_code = 96 - d96 / slope
let test_bracket = (d95 lt 0) & (d97 gt 0)

* REPORT
let gain_pct = gain * 100
echo "dac_gain_pct = $&gain_pct"
echo "dac_offset_lsb = $&offset_lsb"
echo "dac_err_lsb = $&dac_err_lsb"
echo "dac_test_code = $&test_code"
echo "dac_test_bracket = $&test_bracket"
.endc
.end
