ZARDI model: integrator windows with a DC input and with pulses, switches from zardi_drv

.include "$ROOT/benches/supply_dc.inc"

* BIAS
xbias ibias vicm vrn vrp vcmo vbp vbpc vdd 0 zardi_bias

* SQUARER MODEL
* As in core_env.inc, whose DAC is joined throughout and so is not used here.
ecm incm 0 vicm 0 1
ep srcp incm vdiff 0 0.5
en srcn incm vdiff 0 -0.5
rsp srcp inp 2k
csp inp 0 100f
rsn srcn inn 2k
csn inn 0 100f

* CORE
xcore inp inn outp outn vcmo g_rsti gb_rsti g_hold gb_hold vrn vrp ibias vbp vbpc vicm
+ vcmfb vcmfb xa xb ya yb xa xb ya yb vdd vdd vdd 0 zardi_core

* WIRING OF ZARDI_AFE
* The analog top's estimated wiring on the outputs is 0.6 % of the integration capacitance.
cwoutp outp 0 20f
cwoutn outn 0 20f

* INPUT
* The first run has 30 mV behind the squarer's impedance until 58 ns. The second has the
* channel's pulse train at 2/8 of full scale, centred on 10 ns as the channel's are on
* the window's clock edge, so the short closes in the middle of a gap.
.param edge = 100p
.param tp = {20n / 3}
.param pulsed = 0
vdc dc 0 pwl(0 30m 58n 30m 58.1n 0)
vpulse pulses 0 pulse(0 15m {10n - tp / 4 - edge / 2} {edge} {edge} {tp / 2 - edge} {tp})
bdiff vdiff 0 v = (1 - pulsed) * v(dc) + pulsed * v(pulses)

* LOGIC-LEVEL CONTROLS
* The window's clock edge is at 10 ns, and each logic edge crosses mid-supply 120 ps
* after its clock edge, as the SAR's bridges do in the channel: reset and input short
* open at 10 ns, the DAC rejoins at 50 ns, the short closes at 60 ns and the top plates
* open at 65 ns. The DAC is held in reset until the rejoin.
vclk clks 0 pulse(0 {vdd} 0 {edge} {edge} {5n - edge} 10n)
rclk clks clk 300
vrsti rsti_s 0 pwl(0 {vdd} 10.07n {vdd} 10.17n 0)
vhold hold_s 0 pwl(0 {vdd} 10.07n {vdd} 10.17n 0 60.07n 0 60.17n {vdd})
vrstd rstd_s 0 pwl(0 {vdd} 50.07n {vdd} 50.17n 0)
vsmp smp_s 0 pwl(0 0 50.07n 0 50.17n {vdd} 65.07n {vdd} 65.17n 0)
vtop top_s 0 pwl(0 {vdd} 65.07n {vdd} 65.17n 0)
vlow low_s 0 0
rrsti rsti_s rsti 1k
rhold hold_s hold 1k
rrstd rstd_s rstd 1k
rsmp smp_s smp 1k
rtop top_s top 1k
rlow low_s low 1k

* DRIVERS
xdrv rsti rstd top smp low hold low low low low low low low low clk
+ g_rsti gb_rsti g_hold gb_hold g_rstd gb_rstd gb_top g_smp gb_smp
+ g_ref7 gb_ref7 g_ref6 gb_ref6 g_ref5 gb_ref5 g_ref4 gb_ref4
+ g_ref3 gb_ref3 g_ref2 gb_ref2 g_ref1 gb_ref1 g_ref0 gb_ref0
+ gb_zer7 gb_zer6 gb_zer5 gb_zer4 gb_zer3 gb_zer2 gb_zer1 gb_zer0 gb_zerd clkc
+ vdd 0 zardi_drv

* DAC
rat vcm at 1k
rtsel tsel 0 1k
xdac outp outn at at tsel topp topn vrefp vrefn vcm vcmo g_smp gb_smp g_rstd gb_rstd gb_top
+ g_ref7 gb_ref7 g_ref6 gb_ref6 g_ref5 gb_ref5 g_ref4 gb_ref4
+ g_ref3 gb_ref3 g_ref2 gb_ref2 g_ref1 gb_ref1 g_ref0 gb_ref0
+ gb_zer7 gb_zer6 gb_zer5 gb_zer4 gb_zer3 gb_zer2 gb_zer1 gb_zer0 gb_zerd vdd 0 zardi_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 20p 67n 0 50p
let vod = v(outp) - v(outn)
wrdata model_integrator.txt vod
alterparam pulsed = 1
reset
tran 20p 67n 0 50p
let vod = v(outp) - v(outn)
wrdata model_integrator_pulsed.txt vod
echo "model_integrator_done = 1"
.endc
.end
