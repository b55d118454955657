ZARDI noise: rppd thermal noise in .noise against 4kTR

* The poly resistor, and a plain SPICE resistor that calibrates 4kT at the run's temperature.
* Each is fed through a noiseless 1 Gohm, so its node carries its own noise alone.
vin in 0 dc 0 ac 1
rfeeda in a 1g noisy=0
xpoly a 0 0 rppd w=1u l=6u
rfeedc in c 1g noisy=0
rplain c 0 1k
ibias 0 b dc 1u
xcopy b 0 0 rppd w=1u l=6u

.control
op
let r_poly = v(b) / 1u
noise v(a) vin dec 1 1e4 1e6
setplot noise1
let density_poly = onoise_spectrum[1]
noise v(c) vin dec 1 1e4 1e6
setplot noise3
let density_plain = onoise_spectrum[1]
let four_kt = density_plain * density_plain / 1000
let ratio = noise1.density_poly / sqrt(four_kt * op1.r_poly)
let r_ohm = op1.r_poly
let density_nv = noise1.density_poly * 1e9
echo "rppd_ohm = $&r_ohm"
echo "rppd_noise_nv = $&density_nv"
echo "rppd_noise_ratio = $&ratio"
.endc
.end
