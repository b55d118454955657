zardi_comp: resolve time at half an LSB, decision sign, noise estimate
* 0.5 LSB of 400 mV / 256, times the top-plate attenuation that the dac bench prints
.param att = 0.863
.param dv = {0.5 * 0.4 / 256 * att}
.param big = 50m


* SUPPLIES
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* CLOCK
* Rising edges at 5, 15, .. ns with 80 ps edges through the output resistance of the clock buffer.
vclk clks 0 pulse(0 {vdd} 5n 80p 80p 4.92n 10n)
rclk clks clk 300

* INPUTS
* Cycle signs + - + - + - + + - - +, the common mode steps 0.65, 0.45, 0.55 V.
* Each measured decision follows an opposite one, so the latch output moves every time.
vcmi cmi 0 pwl(0 0.65 21n 0.65 21.1n 0.65 31n 0.65 31.1n 0.45 51n 0.45 51.1n 0.55)
vdif dif 0 pwl(0 {big} 11n {big} 11.1n {-dv} 21n {-dv} 21.1n {dv} 31n {dv} 31.1n {-dv}
+ 41n {-dv} 41.1n {dv} 51n {dv} 51.1n {-dv} 61n {-dv} 61.1n {dv} 71n {dv} 71.1n {big}
+ 81n {big} 81.1n {-dv} 91n {-dv} 91.1n {-big} 101n {-big} 101.1n {dv})
einp srcp 0 vol = 'v(cmi) + v(dif) / 2'
einn srcn 0 vol = 'v(cmi) - v(dif) / 2'
rinp srcp inp 100
rinn srcn inn 100
* top plates of the DAC
cinp inp 0 0.55p
cinn inn 0 0.55p

* DEVICE UNDER TEST
xdut inp inn clk outp outn vddc 0 zardi_comp
* SAR logic input (bridge into the digital model, with a gate input and wiring) and wiring
aload [outp] [cmp_d] cmp_bridge
.model cmp_bridge adc_bridge(in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p)
cloadp outp 0 5f
cloadn outn 0 3f

* NOISE FIXTURE
* The input pair and tail of zardi_comp (same sizes as xm1, xm2, xmt) in the first
* part of the evaluation phase: tail on, drains near the supply. The drains are held
* through noiseless 100 ohm resistors, so .noise gives the pair's own input-referred noise.
vnd nd 0 {vdd - 0.2}
vncm ncm 0 0.55
vnin ncm ninp dc 0 ac 1
xnt ntail vdd 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1 nxp ninp ntail 0 sg13_lv_nmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xn2 nxn ncm ntail 0 sg13_lv_nmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
rnp nd nxp 100 noisy=0
rnn nd nxn 100 noisy=0

.control
save v(vdd) v(clk) v(dif) v(outp) v(outn) v(xdut.qp) v(xdut.qn) i(vddc)
tran 5p 116n
meas tran vsup find v(vdd) at=1n
let vh = vsup / 2
meas tran dv find v(dif) at=25n

* RESOLVE TIME AND SIGN
* Even n has a negative input, odd n a positive one; each sign gets its own worst.
let worst_neg = 0
let worst_pos = 0
let missed = 0
let wrong_neg = 0
let wrong_pos = 0
let n = 0
while n < 8
  let k = n + 1
  if n gt 5
    let k = 2 * n - 4
  end
  let t_edge = 10n * k + 4n
  let t_read = 10n * k + 10n
  let t_hold = 10n * k + 14.9n
  let want_high = n % 2
  let t_res = -1
  meas tran t_res trig v(clk) val=$&vh rise=1 td=$&t_edge targ v(outp) val=$&vh cross=1 td=$&t_edge
  if t_res < 0
    let missed = 1
  end
  meas tran v_read find v(outp) at=$&t_read
  meas tran v_hold find v(outp) at=$&t_hold
  let read_high = v_read gt vh
  let hold_high = v_hold gt vh
  let bad = (read_high ne want_high) | (hold_high ne want_high)
  if want_high
    let worst_pos = max(worst_pos, t_res)
    let wrong_pos = wrong_pos | bad
  else
    let worst_neg = max(worst_neg, t_res)
    let wrong_neg = wrong_neg | bad
  end
  let n = n + 1
end

* INTEGRATION TIME
* From the clock edge until the faster latch node has fallen by 0.4 V, where the
* pmos pair of the latch takes over. It sets the noise bandwidth 1 / (2 t_int).
let t_int = -1
let vq = vsup - 0.4
meas tran t_int trig v(clk) val=$&vh rise=1 td=14n targ v(xdut.qp) val=$&vq fall=1 td=14n

* POWER
meas tran i_comp avg i(vddc) from=12n to=112n
let power_uw = -i_comp * vsup * 1e6

* REPORT
let resolve_neg_ns = worst_neg * 1e9
let resolve_pos_ns = worst_pos * 1e9
let resolve_ns = max(resolve_neg_ns, resolve_pos_ns)
let sign_neg = 1 - wrong_neg
let sign_pos = 1 - wrong_pos
let dv_uv = dv * 1e6
let t_int_ns = t_int * 1e9
echo "comp_dv_uv = $&dv_uv"
if missed = 0
  echo "resolve_ns = $&resolve_ns"
  echo "resolve_neg_ns = $&resolve_neg_ns"
  echo "resolve_pos_ns = $&resolve_pos_ns"
end
echo "sign_neg = $&sign_neg"
echo "sign_pos = $&sign_pos"
echo "comp_power_uw = $&power_uw"
if t_int gt 0
  echo "comp_t_int_ns = $&t_int_ns"
end

* NOISE
* Input-referred density of the pair, averaged from 0.1 to 1 GHz, over the noise
* bandwidth of an integration that lasts t_int.
delete all
noise v(nxp, nxn) vnin dec 20 1e6 1e10
setplot noise1
let sel = (frequency ge 1e8) & (frequency le 1e9)
let s_in = mean(sel * inoise_spectrum * inoise_spectrum) / mean(sel)
let vn_uv = sqrt(s_in / (2 * tran1.t_int)) * 1e6
let density_nv = sqrt(s_in) * 1e9
echo "comp_noise_density_nv = $&density_nv"
if tran1.t_int gt 0
  echo "comp_noise_uv = $&vn_uv"
end
print frequency inoise_spectrum > inoise.txt
.endc
.end
