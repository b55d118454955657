zardi_dac: offset, bit weights and carry transitions from SAR conversions of held levels, and the test path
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
* One level a period, each a quarter LSB from a code edge, set 15 ns after the previous
* sample: 0.25 (offset and the lower bits alone), 64.25 (carry 63/64), 84.75 and 112.75
* (codes with bit 6 set and bit 7 clear), 128.25 (carry 127/128) and 191.75 (carry
* 191/192). Three lie above their edge and three below, so the last decision of a
* conversion is tested against a comparator offset of either sign.
.param held0 = {0.25 * lsb}
.param held1 = {64.25 * lsb}
.param held2 = {84.75 * lsb}
.param held3 = {112.75 * lsb}
.param held4 = {128.25 * lsb}
.param held5 = {191.75 * lsb}
vvip vip_s 0 pwl(0 {0.62 + held0 / 2}
+ 120n {0.62 + held0 / 2} {120n + edge} {0.62 + held1 / 2} 220n {0.62 + held1 / 2} {220n + edge} {0.62 + held2 / 2}
+ 320n {0.62 + held2 / 2} {320n + edge} {0.62 + held3 / 2} 420n {0.62 + held3 / 2} {420n + edge} {0.62 + held4 / 2}
+ 520n {0.62 + held4 / 2} {520n + edge} {0.62 + held5 / 2})
vvin vin_s 0 pwl(0 {0.62 - held0 / 2}
+ 120n {0.62 - held0 / 2} {120n + edge} {0.62 - held1 / 2} 220n {0.62 - held1 / 2} {220n + edge} {0.62 - held2 / 2}
+ 320n {0.62 - held2 / 2} {320n + edge} {0.62 - held3 / 2} 420n {0.62 - held3 / 2} {420n + edge} {0.62 - held4 / 2}
+ 520n {0.62 - held4 / 2} {520n + edge} {0.62 - held5 / 2})
rvip vip_s vip 100
rvin vin_s vin 100
cvip vip 0 2.3p
cvin vin 0 2.3p

* TEST PINS
* Pad and ESD capacitance behind the tester's 100 ohm, 150 mV (code 96) on vcmo. tsel
* rises at 620 ns, while the sixth level is converted, so the seventh period samples
* the test pins.
vatp atp_s 0 0.695
vatn atn_s 0 0.545
ratp atp_s atp 100
ratn atn_s atn 100
catp atp 0 1p
catn atn 0 1p
vtsel tsel_s 0 pwl(0 0 620n 0 {620n + edge} {vdd})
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

* DEVICE UNDER TEST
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
* logic edges, so the usual analog value of 7 is kept.
.options xtrtol=7

.control
set num_threads=1
save vdd topp topn b7 b6 b5 b4 b3 b2 b1 b0 c7 c6 c5 c4 c3 c2 c1 c0 valid
tran 500p 745n
let t_end = time[length(time) - 1]
meas tran supply find v(vdd) at=1n
let vh = supply / 2
let lsb = 0.4 / 256

* TOP PLATES BEFORE EACH COMPARE EDGE
* Conversion k samples at 105 + 100 k ns and compares on the rising edges from 110 ns of
* its period. The trial on the top plates is read from the SAR's bit lines, and the code
* from its outputs once valid.
let held = vector(6)
let held[0] = 0.25
let held[1] = 64.25
let held[2] = 84.75
let held[3] = 112.75
let held[4] = 128.25
let held[5] = 191.75
let trials = vector(56)
let diffs = vector(56)
let codes = vector(6)
let all_valid = 1
let k = 0
while k < 7
  let start = 50n + 100n * k
  let j = 0
  while j < 8
    let t_read = start + 59.8n + 10n * j
    if t_read lt t_end
      meas tran vp_read find v(topp) at=$&t_read
      meas tran vn_read find v(topn) at=$&t_read
      let trial = 0
      let weight = 128
      foreach bit b7 b6 b5 b4 b3 b2 b1 b0
        meas tran v_bit find v($bit) at=$&t_read
        if v_bit gt vh
          let trial = trial + weight
        end
        let weight = weight / 2
      end
      let trials[8 * k + j] = trial
      let diffs[8 * k + j] = vp_read - vn_read
    end
    let j = j + 1
  end
  if k lt 6
    let t_code = start + 137n
    meas tran v_valid find v(valid) at=$&t_code
    if v_valid lt vh
      let all_valid = 0
    end
    let code = 0
    let weight = 128
    foreach bit c7 c6 c5 c4 c3 c2 c1 c0
      meas tran v_bit find v($bit) at=$&t_code
      if v_bit gt vh
        let code = code + weight
      end
      let weight = weight / 2
    end
    let codes[k] = code
  end
  let k = k + 1
end

* ATTENUATION
* Trial 64 is the second of the conversions of 0.25 and 64.25 LSB, after the same first
* decision, so the difference of the two readings is the held step alone on the top plates.
let att_lsb = (diffs[1] - diffs[9]) / (held[1] - held[0])

* TRANSITION LEVELS
* The level of trial c is the held input at which the comparator sees zero, from the
* reading of the conversion that applied it, a quarter LSB to one LSB from balance.
* Bits 0 to 5 alone come from the conversion of 0.25 LSB.
let level = vector(8)
let b = 0
while b < 6
  let level[b] = held[0] + diffs[7 - b] / att_lsb
  let b = b + 1
end
let level[6] = held[1] + diffs[9] / att_lsb
let level[7] = held[4] + diffs[32] / att_lsb
let t192 = held[5] + diffs[41] / att_lsb
let t85 = held[2] + diffs[23] / att_lsb
let t113 = held[3] + diffs[31] / att_lsb
let t_ok = (trials[7] eq 1) & (trials[9] eq 64) & (trials[32] eq 128) & (trials[41] eq 192)
let t_ok = t_ok & (trials[23] eq 85) & (trials[31] eq 113)

* ERRORS
* The offset is the error of the first transition. A bit's weight error is its level
* less its design weight and the offset, and the systematic error is the worst level
* error with the offset included.
let offset_lsb = level[0] - 1
let weight_err = 0
let sys_err = abs(offset_lsb)
let b = 0
while b < 8
  let ideal = 2 ^ b
  let weight_err = max(weight_err, abs(level[b] - ideal - offset_lsb))
  let sys_err = max(sys_err, abs(level[b] - ideal))
  let b = b + 1
end
let weight_err = max(weight_err, abs(t192 - 192 - offset_lsb))
let weight_err = max(weight_err, abs(t85 - 85 - offset_lsb))
let weight_err = max(weight_err, abs(t113 - 113 - offset_lsb))
let sys_err = max(sys_err, abs(t192 - 192))
let sys_err = max(sys_err, abs(t85 - 85))
let sys_err = max(sys_err, abs(t113 - 113))

* DECISIONS
* Every held level lies a quarter LSB from a code edge, so a code other than the one
* below the level is a wrong decision of the comparator.
let decision_errors = 0
let k = 0
while k < 6
  if codes[k] ne floor(held[k])
    let decision_errors = decision_errors + 1
  end
  let k = k + 1
end

* TEST PATH
* 150 mV on the test pins is code 96, the third trial of its conversion.
let test_code = 96 - diffs[50] / att_lsb
let test_bracket = (trials[50] eq 96) & (abs(diffs[50]) lt att_lsb)

* REPORT
let gain_pct = att_lsb / lsb * 100
let w0 = level[0]
let w1 = level[1]
let w2 = level[2]
let w3 = level[3]
let w4 = level[4]
let w5 = level[5]
let w6 = level[6]
let w7 = level[7]
echo "dac_gain_pct = $&gain_pct"
echo "dac_w0_lsb = $&w0"
echo "dac_w1_lsb = $&w1"
echo "dac_w2_lsb = $&w2"
echo "dac_w3_lsb = $&w3"
echo "dac_w4_lsb = $&w4"
echo "dac_w5_lsb = $&w5"
echo "dac_w6_lsb = $&w6"
echo "dac_w7_lsb = $&w7"
echo "dac_t64_lsb = $&w6"
echo "dac_t85_lsb = $&t85"
echo "dac_t113_lsb = $&t113"
echo "dac_t128_lsb = $&w7"
echo "dac_t192_lsb = $&t192"
echo "dac_decision_errors = $&decision_errors"
let k = 0
while k < 6
  let code = codes[k]
  echo "dac_code$&k = $&code"
  let k = k + 1
end
echo "dac_test_code = $&test_code"
echo "dac_test_bracket = $&test_bracket"
* The error figures are left out when a trial was missed or a code never became valid,
* so they fail as missing.
if (t_ok eq 1) & (all_valid eq 1) & (t_end gt 744n)
  echo "dac_offset_lsb = $&offset_lsb"
  echo "dac_weight_err_lsb = $&weight_err"
  echo "dac_sys_err_lsb = $&sys_err"
end
.endc
.end
