.subckt zardi_comp inp inn clk outp outn vdd vss

* TAIL AND INPUT PAIR
* Nmos pair because the top plates sit near 0.45 to 0.65 V. L=0.3u conducts more than
* minimum length at slow and cold (halo implant) and gives lower flicker and offset.
xmt tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1 dip inp tail vss sg13_lv_nmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xm2 din inn tail vss sg13_lv_nmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* KICKBACK CASCODES
* The pair's drains stay near vdd - Vth while xp and xn fall through the integration
* phase, so little charge is kicked back into the floating DAC top plates.
xc1 xp vdd dip vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xc2 xn vdd din vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* DRAIN EQUALIZER
* The cascodes recharge the pair's drains only to within a subthreshold tail of
* vdd - Vth, so the side that fell in the last decision started the next one lower and
* was favoured by up to 0.8 mV at slow and cold. The drains are shorted in reset.
xeq dip clk din vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* KICKBACK CANCELLATION
* Nmos gate capacitors with source and drain on clk. Their channel vanishes as clk rises
* and hands gate charge back to the input as the pair draws it, and both follow Vth
* over the corners. A quarter of the pair's gate area leaves about 1 mV of kick at tt.
xkp clk inp clk vss sg13_lv_nmos w=4.00u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xkn clk inn clk vss sg13_lv_nmos w=4.00u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CROSS-COUPLED LATCH
* Long and wide, because the latch's own Vth mismatch reaches the input divided only by
* the small gain of the integration phase. At 1u/0.13u it was the largest share of the
* converter offset.
xm3 qn qp xp vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 qp qn xn vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5 qn qp vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6 qp qn vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RESET
xr1 qn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr2 qp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr3 xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr4 xn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT INVERTERS
* They give both latch nodes the same load in every state. A nand latch on the nodes
* themselves loads them unequally after a decision, which acts as a 1 mV memory offset.
xi1 dn qn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2 dn qn vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xi3 dp qp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi4 dp qp vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* SR LATCH
* Both inverter outputs are low during reset, so the nor latch holds the last decision.
xs1 outp dp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2 outp outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3 sp dp vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs4 outp outn sp vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs5 outn dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs6 outn outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs7 sn dn vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xs8 outn outp sn vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* ESTIMATED WIRING
cwxp xp vss 1f
cwxn xn vss 1f
cwqp qp vss 2f
cwqn qn vss 2f
cwtail tail vss 1f
cwdip dip vss 1f
cwdin din vss 1f
cwoutp outp vss 2f
cwoutn outn vss 2f
cwdp dp vss 1f
cwdn dn vss 1f

.ends zardi_comp
