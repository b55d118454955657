zardi_drv: break-before-make delays between gate crossings, DAC and comparator as load
.param edge = 80p
.param vh = {vdd / 2}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp_s 0 0.8
vrefn refn_s 0 0.4
vvcm vcm_s 0 0.6
vvcmo vcmo_s 0 0.65
rrefp refp_s vrefp 50
rrefn refn_s vrefn 50
rvcm vcm_s vcm 50
rvcmo vcmo_s vcmo 100

* INTEGRATOR OUTPUTS
* 280 mV differential about vcmo, through 1 kohm onto the integration capacitance
vvip vip_s 0 0.79
vvin vin_s 0 0.51
rvip vip_s vip 1k
rvin vin_s vin 1k
cvip vip 0 2.3p
cvin vin 0 2.3p
vtsel tsel 0 0
ratp atp 0 10k
ratn atn 0 10k

* CLOCK
vclk clks 0 pulse(0 {vdd} 0 {edge} {edge} 4.92n 10n)
rclk clks clk 300

* LOGIC-LEVEL CONTROLS
* One bit period from 0 to 140 ns: reset at 35, rejoin at 40, sample at 50, conversion
* from 55 with the trial register stepping on the falling edges. Bit 6 is cleared at 75
* and bit 5 kept, so both directions of the ref/zer swap occur.
vrsti rsti 0 pwl(0 {vdd} 0.1n {vdd} {0.1n+edge} 0 55n 0 {55n+edge} {vdd})
vrstd rstd 0 pwl(0 0 35n 0 {35n+edge} {vdd} 40n {vdd} {40n+edge} 0)
vtop top 0 pwl(0 0 35n 0 {35n+edge} {vdd} 50n {vdd} {50n+edge} 0)
vsmp smp 0 pwl(0 0 40n 0 {40n+edge} {vdd} 55n {vdd} {55n+edge} 0)
vcnv cnv 0 pwl(0 {vdd} 35n {vdd} {35n+edge} 0 55n 0 {55n+edge} {vdd} 135n {vdd} {135n+edge} 0)
vb7 b7 0 pwl(0 {vdd} 35n {vdd} {35n+edge} 0 55n 0 {55n+edge} {vdd})
vb6 b6 0 pwl(0 0 65n 0 {65n+edge} {vdd} 75n {vdd} {75n+edge} 0)
vb5 b5 0 pwl(0 {vdd} 35n {vdd} {35n+edge} 0 75n 0 {75n+edge} {vdd})
vb4 b4 0 pwl(0 0 85n 0 {85n+edge} {vdd})
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* DEVICE UNDER TEST
xdrv rsti rstd top smp cnv b7 b6 b5 b4 b3 b2 b1 b0 clk
+ g_rsti gb_rsti g_rstd gb_rstd gb_top g_smp gb_smp
+ g_ref7 gb_ref7 g_ref6 gb_ref6 g_ref5 gb_ref5 g_ref4 gb_ref4
+ g_ref3 gb_ref3 g_ref2 gb_ref2 g_ref1 gb_ref1 g_ref0 gb_ref0
+ gb_zer7 gb_zer6 gb_zer5 gb_zer4 gb_zer3 gb_zer2 gb_zer1 gb_zer0 gb_zerd clkc
+ vddd 0 zardi_drv

* LOADS
* The DAC and comparator as in the converter; the integrator's reset gates as 200 fF a line.
xdac vip vin atp atn tsel topp topn vrefp vrefn vcm vcmo g_smp gb_smp g_rstd gb_rstd gb_top
+ g_ref7 gb_ref7 g_ref6 gb_ref6 g_ref5 gb_ref5 g_ref4 gb_ref4
+ g_ref3 gb_ref3 g_ref2 gb_ref2 g_ref1 gb_ref1 g_ref0 gb_ref0
+ gb_zer7 gb_zer6 gb_zer5 gb_zer4 gb_zer3 gb_zer2 gb_zer1 gb_zer0 gb_zerd vdd 0 zardi_dac
xcomp topp topn clkc cmp cmpb vdd 0 zardi_comp
crsti g_rsti 0 200f
crstib gb_rsti 0 200f

.control
save v(vdd) g_rsti gb_rsti g_rstd gb_rstd gb_top g_smp gb_smp g_ref7 gb_ref7 g_ref6 gb_ref6
+ g_ref5 gb_ref5 gb_zer7 gb_zer6 gb_zer5 gb_zer4 gb_zer3 gb_zerd i(vddd)
tran 5p 140n
meas tran vsup find v(vdd) at=1n
let vh = vsup / 2

* EVENT AT 35 NS
* Opening: reference gates of b7 and b5, mid-scale gates of the others. Closing: DAC reset.
let t0 = 34n
meas tran o1 when v(g_ref7)=$&vh fall=1 td=$&t0
meas tran o2 when v(gb_ref7)=$&vh rise=1 td=$&t0
meas tran o3 when v(g_ref5)=$&vh fall=1 td=$&t0
meas tran o4 when v(gb_ref5)=$&vh rise=1 td=$&t0
meas tran o5 when v(gb_zer6)=$&vh rise=1 td=$&t0
meas tran o6 when v(gb_zer3)=$&vh rise=1 td=$&t0
meas tran o7 when v(gb_zerd)=$&vh rise=1 td=$&t0
meas tran c1 when v(g_rstd)=$&vh rise=1 td=$&t0
meas tran c2 when v(gb_rstd)=$&vh fall=1 td=$&t0
let opening = vector(7)
let opening[0] = o1
let opening[1] = o2
let opening[2] = o3
let opening[3] = o4
let opening[4] = o5
let opening[5] = o6
let opening[6] = o7
let closing = vector(2)
let closing[0] = c1
let closing[1] = c2
let bbm35 = vecmin(closing) - vecmax(opening)

* EVENT AT 40 NS
let t0 = 39n
meas tran p1 when v(g_rstd)=$&vh fall=1 td=$&t0
meas tran p2 when v(gb_rstd)=$&vh rise=1 td=$&t0
meas tran d1 when v(g_smp)=$&vh rise=1 td=$&t0
meas tran d2 when v(gb_smp)=$&vh fall=1 td=$&t0
let opening = vector(2)
let opening[0] = p1
let opening[1] = p2
let closing = vector(2)
let closing[0] = d1
let closing[1] = d2
let bbm40 = vecmin(closing) - vecmax(opening)

* EVENT AT 55 NS
* Opening: sampling switches. Closing: MSB reference, mid-scale gates, integrator reset.
let t0 = 54n
meas tran q1 when v(g_smp)=$&vh fall=1 td=$&t0
meas tran q2 when v(gb_smp)=$&vh rise=1 td=$&t0
meas tran e1 when v(g_ref7)=$&vh rise=1 td=$&t0
meas tran e2 when v(gb_ref7)=$&vh fall=1 td=$&t0
meas tran e3 when v(gb_zer6)=$&vh fall=1 td=$&t0
meas tran e4 when v(gb_zer3)=$&vh fall=1 td=$&t0
meas tran e5 when v(gb_zerd)=$&vh fall=1 td=$&t0
meas tran e6 when v(g_rsti)=$&vh rise=1 td=$&t0
meas tran e7 when v(gb_rsti)=$&vh fall=1 td=$&t0
let opening = vector(2)
let opening[0] = q1
let opening[1] = q2
let closing = vector(7)
let closing[0] = e1
let closing[1] = e2
let closing[2] = e3
let closing[3] = e4
let closing[4] = e5
let closing[5] = e6
let closing[6] = e7
let bbm55 = vecmin(closing) - vecmax(opening)

* TRIAL SWAPS AT 75 NS
* Bit 6 leaves its reference for vcm, bit 5 leaves vcm for its reference.
let t0 = 74n
meas tran r1 when v(g_ref6)=$&vh fall=1 td=$&t0
meas tran r2 when v(gb_ref6)=$&vh rise=1 td=$&t0
meas tran s1 when v(gb_zer6)=$&vh fall=1 td=$&t0
meas tran r3 when v(gb_zer5)=$&vh rise=1 td=$&t0
meas tran s2 when v(g_ref5)=$&vh rise=1 td=$&t0
meas tran s3 when v(gb_ref5)=$&vh fall=1 td=$&t0
let opening = vector(2)
let opening[0] = r1
let opening[1] = r2
let closing = vector(2)
let closing[0] = s2
let closing[1] = s3
let swaps = vector(2)
let swaps[0] = s1 - vecmax(opening)
let swaps[1] = vecmin(closing) - r3
let bbm75 = vecmin(swaps)

* POWER
meas tran i_drv avg i(vddd) from=35n to=135n
let power_uw = -i_drv * vsup * 1e6

let bbm35_ps = bbm35 * 1e12
let bbm40_ps = bbm40 * 1e12
let bbm55_ps = bbm55 * 1e12
let bbm75_ps = bbm75 * 1e12
let events = vector(4)
let events[0] = bbm35_ps
let events[1] = bbm40_ps
let events[2] = bbm55_ps
let events[3] = bbm75_ps
let bbm_min_ps = vecmin(events)
echo "drv_bbm35_ps = $&bbm35_ps"
echo "drv_bbm40_ps = $&bbm40_ps"
echo "drv_bbm55_ps = $&bbm55_ps"
echo "drv_bbm75_ps = $&bbm75_ps"
echo "drv_bbm_min_ps = $&bbm_min_ps"
echo "drv_power_uw = $&power_uw"
.endc
.end
