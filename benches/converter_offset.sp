ZARDI converter offset: four SAR conversions of held levels spread over one LSB around code 96
.param edge = 100p
.param lsb = {0.4 / 256}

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
* One level a period, 96.125 to 96.875 LSB, each set 15 ns after the previous sample.
.param held1 = {96.125 * lsb}
.param held2 = {96.375 * lsb}
.param held3 = {96.625 * lsb}
.param held4 = {96.875 * lsb}
vvip vip_s 0 pwl(0 {0.62 + held1 / 2} 120n {0.62 + held1 / 2} {120n + edge} {0.62 + held2 / 2}
+ 220n {0.62 + held2 / 2} {220n + edge} {0.62 + held3 / 2} 320n {0.62 + held3 / 2} {320n + edge} {0.62 + held4 / 2})
vvin vin_s 0 pwl(0 {0.62 - held1 / 2} 120n {0.62 - held1 / 2} {120n + edge} {0.62 - held2 / 2}
+ 220n {0.62 - held2 / 2} {220n + edge} {0.62 - held3 / 2} 320n {0.62 - held3 / 2} {320n + edge} {0.62 - held4 / 2})
rvip vip_s vip 100
rvin vin_s vin 100
cvip vip 0 2.3p
cvin vin 0 2.3p

* TEST PINS
vatp atp_s 0 0.62
vatn atn_s 0 0.62
ratp atp_s atp 100
ratn atn_s atn 100
catp atp 0 1p
catn atn 0 1p
vtsel tsel_s 0 0
rtsel tsel_s tsel 1k

* CLOCK
vclk clk_s 0 pulse(0 {vdd} 10n {edge} {edge} {5n - edge} 10n)
rclk clk_s clk 100

* SAR CONTROL IN ICARUS
* rst_n rises at 3 ns, before the first clock edge, so the counter leaves its reset phase
* (55 ns) at 10 ns and bit periods start at 50 ns. The first sample is taken at 105 ns.
vrstn rstn_s 0 pwl(0 {vdd} 0.2n {vdd} {0.2n + edge} 0 3n 0 {3n + edge} {vdd})
aadc [clk rstn_s cmp] [d_clk d_rstn d_cmp] in_bridge
asar [d_clk d_rstn d_cmp] [d_rsti d_rstd d_top d_smp d_cnv d_hold d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid] sar
adrv [d_rsti d_rstd d_top d_smp d_cnv d_hold d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0]
+ [l_rsti l_rstd l_top l_smp l_cnv l_hold l_b7 l_b6 l_b5 l_b4 l_b3 l_b2 l_b1 l_b0] out_bridge
acode [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid] [c7 c6 c5 c4 c3 c2 c1 c0 valid] out_bridge
.model in_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
.model out_bridge dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/zardi_sar"] delay=10p

* POWER-ON STATE
vpor por 0 pwl(0 {vdd} 0.5n {vdd} {0.5n + edge} 0)
bporrsti p_rsti 0 v = max(v(l_rsti), v(por))
bporrstd p_rstd 0 v = max(v(l_rstd), v(por))
bportop p_top 0 v = max(v(l_top), v(por))
bporhold p_hold 0 v = max(v(l_hold), v(por))

* LOGIC OUTPUT RESISTANCE
rrsti p_rsti rsti 1k
rrstd p_rstd rstd 1k
rtop p_top top 1k
rsmp l_smp smp 1k
rcnv l_cnv cnv 1k
rhold p_hold hold 1k
rb7 l_b7 b7 1k
rb6 l_b6 b6 1k
rb5 l_b5 b5 1k
rb4 l_b4 b4 1k
rb3 l_b3 b3 1k
rb2 l_b2 b2 1k
rb1 l_b1 b1 1k
rb0 l_b0 b0 1k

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

* GATE LINE LOADS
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

* ACCURACY
* XSPICE devices drop the truncation-error tolerance to 1. The bridges carry only clean
* logic edges, so the usual analog value of 7 is kept. reltol is relaxed to 3e-4, which
* nearly halves the run. With the drain equalizer of zardi_comp one sample in 30 (seed 10)
* stopped on a time step at 5e-4 and ran at 4e-4 and 3e-4 with the same offset. At 1e-3
* seed 19 stopped too, and trap at 1e-3 gave codes that were not monotonic in the held
* level.
.options xtrtol=7 reltol=3e-4

.control
set num_threads=1
save vdd vip_s vin_s c7 c6 c5 c4 c3 c2 c1 c0 valid
tran 500p 488n
let t_end = time[length(time) - 1]
meas tran supply find v(vdd) at=1n
let vh = supply / 2
let lsb = 0.4 / 256

* CONVERSIONS
* Each sample is taken at 55 ns of its period and its code is valid from 135 ns.
let errors = vector(4)
let all_valid = 1
let k = 0
while k < 4
  let start = 50n + 100n * k
  let t_held = start + 50n
  meas tran vp_held find v(vip_s) at=$&t_held
  meas tran vn_held find v(vin_s) at=$&t_held
  let held_lsb = (vp_held - vn_held) / lsb

  let t_code = start + 137n
  let v_valid = 0
  meas tran v_valid find v(valid) at=$&t_code
  let code = 0
  let weight = 128
  foreach bit c7 c6 c5 c4 c3 c2 c1 c0
    let v_bit = 0
    meas tran v_bit find v($bit) at=$&t_code
    if v_bit gt vh
      let code = code + weight
    end
    let weight = weight / 2
  end
  let valid_ok = v_valid gt vh
  if valid_ok eq 0
    let all_valid = 0
  end
  let errors[k] = code + 0.5 - held_lsb
  let error_lsb = errors[k]
  echo "conversion $&k held_lsb $&held_lsb code $&code valid $&valid_ok error_lsb $&error_lsb"
  let k = k + 1
end

* REPORT
* offset_lsb is left out when the run stopped early or a code never became valid, so the
* figure fails as missing.
let offset_lsb = mean(errors)
if (all_valid eq 1) & (t_end gt 487n)
  echo "offset_lsb = $&offset_lsb"
end
.endc
.end
