.param edge = 100p
.param tp = {20n / 3}
.csparam overrange = {overrange}
* A deck that stops after its first windows sets windows again after the include.
.param windows = 10
.csparam windows = {windows}

* SUPPLY AND BIAS
* ibias is drawn from the same supply, so power_uw counts it.
vvdd vdd 0 {vdd}
ibias vdd ibias 10u

* REFERENCES
vvrefp vrefp_s 0 0.8
vvrefn vrefn_s 0 0.4
vvcm vcm_s 0 0.6
rvrefp vrefp_s vrefp 50
rvrefn vrefn_s vrefn 50
rvcm vcm_s vcm 50

* CLOCK
* The first rising edge is at 10 ns, so the SAR's reset at 0.3 ns comes before any edge.
* An edge at 0 left the flops unknown until then, and the step that ngspice took back
* at that reset stopped the Icarus shim with a time-reversal error.
vclk clk_s 0 pulse(0 {vdd} 10n {edge} {edge} {5n - edge} 10n)
rclk clk_s clk 100

* SQUARER MODEL
* Pulses are centred on the start of every bit period, so each 50 ns window starts in
* the middle of a pulse, ends in the middle of a gap and holds exactly 25 ns of pulse.
* The level of the next period is set at 70 ns, which is the middle of a gap. With
* overrange = 1 four more periods follow the test pin: one with zero input while tsel
* returns, then 1.5 and 2.5 x full scale, then zero. A phase of tp / 2 moves every
* window to start in a gap and end in the middle of a pulse, with the same 25 ns of pulse.
vpulse pulse 0 pulse(0 1 {3 * tp / 4 - edge / 2 + phase} {edge} {edge} {tp / 2 - edge} {tp})
vlevel level 0 pwl(0 0
+ 170n 0 {170n + edge} {4 * peak / 8}
+ 270n {4 * peak / 8} {270n + edge} {8 * peak / 8}
+ 370n {8 * peak / 8} {370n + edge} {1 * peak / 8}
+ 470n {1 * peak / 8} {470n + edge} {5 * peak / 8}
+ 570n {5 * peak / 8} {570n + edge} {2 * peak / 8}
+ 670n {2 * peak / 8} {670n + edge} {7 * peak / 8}
+ 770n {7 * peak / 8} {770n + edge} {3 * peak / 8}
+ 870n {3 * peak / 8} {870n + edge} {6 * peak / 8}
+ 970n {6 * peak / 8} {970n + edge} 0
+ 1170n 0 {1170n + edge} {overrange * 12 * peak / 8}
+ 1270n {overrange * 12 * peak / 8} {1270n + edge} {overrange * 20 * peak / 8}
+ 1370n {overrange * 20 * peak / 8} {1370n + edge} 0)
bsqp sqp 0 v = v(vicm) + 0.5 * v(pulse) * v(level)
bsqn sqn 0 v = v(vicm) - 0.5 * v(pulse) * v(level)
rsqp sqp inp 2k
rsqn sqn inn 2k
csqp inp 0 100f
csqn inn 0 100f

* TEST PIN
* tsel is high from 10 ns into the tenth bit period until its conversion has ended. The
* select switches join the test pin to the integrator while they change over, so the
* window after the test pin is not used.
vtsel tsel_s 0 pwl(0 0 1010n 0 {1010n + edge} {vdd} 1137n {vdd} {1137n + edge} 0)
rtsel tsel_s tsel 1k
vatp atp_s 0 0.675
vatn atn_s 0 0.525
ratp atp_s atp 500
ratn atn_s atn 500

* CHANNEL
xafe inp inn atp atn tsel ibias vrefp vrefn vcm
+ rsti rstd top smp cnv hold b7 b6 b5 b4 b3 b2 b1 b0 clk cmp
+ outp outn topp topn gb_top vicm vdd 0 zardi_afe
.include "$ROOT/ip/zardi_core.spice"
.include "$ROOT/ip/zardi_afe.spice"

* SAR CONTROL IN ICARUS
* rst_n falls at 0.3 ns, so the flops hold a known state from then on, and rises at
* 53 ns, so the counter leaves the reset phase on the 60 ns edge and the first window
* starts at 100 ns.
vrstn rstn_s 0 pwl(0 {vdd} 0.2n {vdd} {0.2n + edge} 0 53n 0 {53n + edge} {vdd})
ccmp cmp 0 2f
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
* Icarus has no state during the operating point, where every d_cosim output is low.
* The reset controls and hold are held high until 0.6 ns, after the logic's own reset has
* taken over, so the operating point starts with the integrator and the DAC in reset and
* the inputs shorted.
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

* ACCURACY
* ngspice drops the truncation-error tolerance to 1 when XSPICE devices are present,
* which makes this run half as long again. The bridges carry only clean logic edges, so
* the usual analog value of 7 is kept. reltol stays at the configured 1e-4, because the
* extracted core stopped with a time-step failure at 1e-3.
.options xtrtol=7

.control
set num_threads=1
save vdd outp outn gb_top topp topn c7 c6 c5 c4 c3 c2 c1 c0 valid
+ xafe.g_rsti xafe.gb_rsti xafe.g_hold xafe.g_rstd xafe.gb_rstd xafe.g_smp xafe.gb_smp
+ xafe.g_ref7 xafe.gb_ref7
+ i(vvdd) i(vvrefp) i(vvrefn) i(vvcm)
let periods = windows + 4 * overrange
let t_stop = periods * 100n + 138n
tran 500p $&t_stop
rusage time
meas tran supply find v(vdd) at=1n
let vh = supply / 2

* POWER
* Currents out of each source, averaged over the whole periods after the first.
let t_power = (windows + 1) * 100n
meas tran i_vdd avg i(vvdd) from=100n to=$&t_power
meas tran i_vrefp avg i(vvrefp) from=100n to=$&t_power
meas tran i_vrefn avg i(vvrefn) from=100n to=$&t_power
meas tran i_vcm avg i(vvcm) from=100n to=$&t_power
let i_vdd_ua = -i_vdd * 1e6
let i_vrefp_ua = -i_vrefp * 1e6
let i_vrefn_ua = -i_vrefn * 1e6
let i_vcm_ua = -i_vcm * 1e6
echo "supply vdd $&supply $&i_vdd_ua vrefp 0.8 $&i_vrefp_ua vrefn 0.4 $&i_vrefn_ua vcm 0.6 $&i_vcm_ua" > channel.txt

* WINDOWS
* Period 1 is the zero window, 2 to 9 the eight levels, 10 the test pin, and with
* overrange 12 to 14 the range windows, which go to their own table.
let levels = 0 * vector(15)
let levels[2] = 4
let levels[3] = 8
let levels[4] = 1
let levels[5] = 5
let levels[6] = 2
let levels[7] = 7
let levels[8] = 3
let levels[9] = 6
let levels[12] = 12
let levels[13] = 20
let period = 1
while period <= periods
  let start = period * 100n
  let level = levels[period]
  let tsel = period eq 10

  * Integrator reset opening to input short opening
  let t0 = start - 2n
  meas tran t_free_n when v(xafe.g_rsti)=$&vh fall=1 td=$&t0
  meas tran t_free_p when v(xafe.gb_rsti)=$&vh rise=1 td=$&t0
  meas tran t_release when v(xafe.g_hold)=$&vh fall=1 td=$&t0
  let rsti_to_hold_ps = (t_release - max(t_free_n, t_free_p)) * 1e12

  * Sampling instant
  let t0 = start + 53n
  meas tran t_top when v(gb_top)=$&vh rise=1 td=$&t0
  meas tran v_outp find v(outp) at=$&t_top
  meas tran v_outn find v(outn) at=$&t_top
  let held_mv = (v_outp - v_outn) * 1e3
  let edge_to_top_ps = (t_top - start - 55n) * 1e12

  * DAC reset opening to input switches closing
  let t0 = start + 38n
  meas tran t_rstd_n when v(xafe.g_rstd)=$&vh fall=1 td=$&t0
  meas tran t_rstd_p when v(xafe.gb_rstd)=$&vh rise=1 td=$&t0
  meas tran t_smp_n when v(xafe.g_smp)=$&vh rise=1 td=$&t0
  meas tran t_smp_p when v(xafe.gb_smp)=$&vh fall=1 td=$&t0
  let rstd_to_smp_ps = (min(t_smp_n, t_smp_p) - max(t_rstd_n, t_rstd_p)) * 1e12
  let t_rejoin = min(t_smp_n, t_smp_p)
  meas tran r_outp find v(outp) at=$&t_rejoin
  meas tran r_outn find v(outn) at=$&t_rejoin
  let rejoin_mv = (r_outp - r_outn) * 1e3

  * Top plates opening to input switches opening, then to integrator reset and MSB trial
  let t0 = start + 53n
  meas tran t_open_n when v(xafe.g_smp)=$&vh fall=1 td=$&t0
  meas tran t_open_p when v(xafe.gb_smp)=$&vh rise=1 td=$&t0
  meas tran t_rsti_n when v(xafe.g_rsti)=$&vh rise=1 td=$&t0
  meas tran t_rsti_p when v(xafe.gb_rsti)=$&vh fall=1 td=$&t0
  meas tran t_ref_n when v(xafe.g_ref7)=$&vh rise=1 td=$&t0
  meas tran t_ref_p when v(xafe.gb_ref7)=$&vh fall=1 td=$&t0
  let t_open = max(t_open_n, t_open_p)
  let top_to_smp_ps = (min(t_open_n, t_open_p) - t_top) * 1e12
  let smp_to_rsti_ps = (min(t_rsti_n, t_rsti_p) - t_open) * 1e12
  let smp_to_ref_ps = (min(t_ref_n, t_ref_p) - t_open) * 1e12

  * Code, valid from 135 ns of the next period
  let t_code = start + 137n
  meas tran v_valid find v(valid) at=$&t_code
  let code = 0
  let weight = 128
  foreach bit c7 c6 c5 c4 c3 c2 c1 c0
    meas tran v_bit find v($bit) at=$&t_code
    if v_bit gt vh
      let code = code + weight
    end
    let weight = weight / 2
  end
  let valid_ok = v_valid gt vh

  * Sampled charge, from the top plates before the first, second and last compare edges
  * The first two trials differ by 64 codes and give the top plates' gain. The last trial
  * lies within one code of the sample, so an error in that gain hardly moves the result,
  * which reads the sample to a fraction of an LSB, free of the quantizer.
  let t_read = start + 59.8n
  meas tran d_p find v(topp) at=$&t_read
  meas tran d_n find v(topn) at=$&t_read
  let d_first = d_p - d_n
  let t_read = start + 69.8n
  meas tran d_p find v(topp) at=$&t_read
  meas tran d_n find v(topn) at=$&t_read
  let d_second = d_p - d_n
  let t_read = start + 129.8n
  meas tran d_p find v(topp) at=$&t_read
  meas tran d_n find v(topn) at=$&t_read
  let d_last = d_p - d_n
  let trial_second = 64
  if code ge 128
    let trial_second = 192
  end
  let trial_last = 2 * floor(code / 2) + 1
  let top_gain = (d_second - d_first) / (trial_second - 128)
  let sampled_mv = (trial_last - d_last / top_gain) * 400 / 256

  if period <= windows
    echo "window $&period level $&level tsel $&tsel valid $&valid_ok code $&code held_mv $&held_mv sampled_mv $&sampled_mv rejoin_mv $&rejoin_mv edge_to_top_ps $&edge_to_top_ps rstd_to_smp_ps $&rstd_to_smp_ps top_to_smp_ps $&top_to_smp_ps smp_to_rsti_ps $&smp_to_rsti_ps smp_to_ref_ps $&smp_to_ref_ps rsti_to_hold_ps $&rsti_to_hold_ps" >> channel.txt
  else
    echo "window $&period level $&level valid $&valid_ok code $&code held_mv $&held_mv" >> channel_range.txt
    if period eq 12
      echo "code_range_1p5 = $&code"
    end
    if period eq 13
      echo "code_range_2p5 = $&code"
    end
    if period eq 14
      echo "code_range_zero = $&code"
    end
  end
  let period = period + 1
end
.endc
