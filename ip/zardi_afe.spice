.subckt zardi_afe inp inn atp atn tsel ibias vrefp vrefn vcm
+ rsti rstd top smp cnv hold b7 b6 b5 b4 b3 b2 b1 b0 clk cmp
+ outp outn topp topn gb_top vicm vdd vss

* BIAS
xbias ibias vicm vrn vrp vcmo vbp vbpc vdd vss zardi_bias

* INTEGRATOR
* The core's outputs are the DAC's vip/vin, so a positive input raises outp - outn.
* The core's loop breaks and branch supplies are joined here.
xcore inp inn outp outn vcmo g_rsti gb_rsti g_hold gb_hold vrn vrp ibias vbp vbpc vicm
+ vcmfb vcmfb xa xb ya yb xa xb ya yb vdd vdd vdd vss zardi_core

* DAC
xdac outp outn atp atn tsel topp topn vrefp vrefn vcm vcmo g_smp gb_smp g_rstd gb_rstd gb_top
+ g_ref7 gb_ref7 g_ref6 gb_ref6 g_ref5 gb_ref5 g_ref4 gb_ref4
+ g_ref3 gb_ref3 g_ref2 gb_ref2 g_ref1 gb_ref1 g_ref0 gb_ref0
+ gb_zer7 gb_zer6 gb_zer5 gb_zer4 gb_zer3 gb_zer2 gb_zer1 gb_zer0 gb_zerd vdd vss zardi_dac

* COMPARATOR
* outp is high when the trial code is above the held input, which is the SAR's cmp.
xcomp topp topn clkc cmp cmpb vdd vss zardi_comp

* SWITCH DRIVERS
xdrv rsti rstd top smp cnv hold b7 b6 b5 b4 b3 b2 b1 b0 clk
+ g_rsti gb_rsti g_hold gb_hold g_rstd gb_rstd gb_top g_smp gb_smp
+ g_ref7 gb_ref7 g_ref6 gb_ref6 g_ref5 gb_ref5 g_ref4 gb_ref4
+ g_ref3 gb_ref3 g_ref2 gb_ref2 g_ref1 gb_ref1 g_ref0 gb_ref0
+ gb_zer7 gb_zer6 gb_zer5 gb_zer4 gb_zer3 gb_zer2 gb_zer1 gb_zer0 gb_zerd clkc
+ vdd vss zardi_drv

* ESTIMATED WIRING
cwoutp outp vss 20f
cwoutn outn vss 20f
cwtopp topp vss 5f
cwtopn topn vss 5f
cwcmp cmp vss 5f
cwcmpb cmpb vss 2f
cwclkc clkc vss 10f
cwvcmo vcmo vss 20f
cwvrn vrn vss 10f
cwvrp vrp vss 10f
cwvbp vbp vss 10f
cwvbpc vbpc vss 10f
cwibias ibias vss 10f
cwvicm vicm vss 5f
.ends zardi_afe
