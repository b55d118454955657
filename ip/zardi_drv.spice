* GATES
.subckt zardi_drv_inv in out vdd vss wn=0.3u wp=0.45u l=0.13u
xn out in vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xp out in vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends zardi_drv_inv

.subckt zardi_drv_nand a b out vdd vss wn=0.4u wp=0.45u
xna out a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xpa out a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpb out b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends zardi_drv_nand

.subckt zardi_drv_nand3 a b c out vdd vss wn=0.5u wp=0.45u
xna out a mid1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnb mid1 b mid2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnc mid2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xpa out a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpb out b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpc out c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends zardi_drv_nand3

.subckt zardi_drv_nor a b out vdd vss wn=0.3u wp=0.9u
xna out a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnb out b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpb out b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends zardi_drv_nor

* LATE TURN-ON
* sb falls a few gate delays after a & b rises and rises two gates after it falls. The
* four inverters use l=0.5u so that their delay covers the slowest gate edge that opens
* a switch on the same clock edge.
.subckt zardi_drv_late a b sb vdd vss
xnand1 a b fb vdd vss zardi_drv_nand
xinv1 fb f vdd vss zardi_drv_inv
xd1 f d1 vdd vss zardi_drv_inv wn=0.15u wp=0.22u l=0.5u
xd2 d1 d2 vdd vss zardi_drv_inv wn=0.15u wp=0.22u l=0.5u
xd3 d2 d3 vdd vss zardi_drv_inv wn=0.15u wp=0.22u l=0.5u
xd4 d3 fd vdd vss zardi_drv_inv wn=0.15u wp=0.22u l=0.5u
xnand2 f fd sb vdd vss zardi_drv_nand
cwfb fb vss 1f
cwf f vss 1f
cwfd fd vss 1f
cwsb sb vss 1f
.ends zardi_drv_late

* LATE TURN-ON AFTER ANOTHER SWITCH
* As zardi_drv_late, and sb falls only once en is high as well. en only holds the turn-on
* back, so the turn-off stays two gates.
.subckt zardi_drv_after a b en sb vdd vss
xnand1 a b fb vdd vss zardi_drv_nand
xinv1 fb f vdd vss zardi_drv_inv
xd1 f d1 vdd vss zardi_drv_inv wn=0.15u wp=0.22u l=0.5u
xd2 d1 d2 vdd vss zardi_drv_inv wn=0.15u wp=0.22u l=0.5u
xd3 d2 d3 vdd vss zardi_drv_inv wn=0.15u wp=0.22u l=0.5u
xd4 d3 fd vdd vss zardi_drv_inv wn=0.15u wp=0.22u l=0.5u
xnand2 f fd en sb vdd vss zardi_drv_nand3
cwfb fb vss 1f
cwf f vss 1f
cwfd fd vss 1f
cwsb sb vss 1f
.ends zardi_drv_after

* HELD TURN-ON
* on = !(clear | (sb & (release | onb))), with onb = !on fed back from the next stage.
* on rises when sb falls with clear low, and once high it stays high after sb rises
* until release rises, so a switch opens only after the gate line on release has turned
* its own switch off. clear forces on low, which also fixes the state at power-up.
.subckt zardi_drv_keep sb release clear onb on vdd vss
xnc on clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xns on sb mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnr mid release vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnk mid onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc pc clear vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xps on sb pc vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpr pk release pc vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpk on onb pk vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends zardi_drv_keep

.subckt zardi_drv rsti rstd top smp cnv hold b7 b6 b5 b4 b3 b2 b1 b0 clk
+ g_rsti gb_rsti g_hold gb_hold g_rstd gb_rstd gb_top g_smp gb_smp
+ g_ref7 gb_ref7 g_ref6 gb_ref6 g_ref5 gb_ref5 g_ref4 gb_ref4
+ g_ref3 gb_ref3 g_ref2 gb_ref2 g_ref1 gb_ref1 g_ref0 gb_ref0
+ gb_zer7 gb_zer6 gb_zer5 gb_zer4 gb_zer3 gb_zer2 gb_zer1 gb_zer0 gb_zerd clkc
+ vdd vss

* COMPARATOR CLOCK
* The comparator is clocked only while the top plates are open. A decision at 50 ns
* follows the ramp on the bottom plates when a window ends in a pulse, and its reset at
* 55 ns kicked the top plates just before they opened, which gave 1.5 % of gain error.
* gb_top moves only while clk is low, so clkc cannot glitch.
xck1 clk gb_top ck1 vdd vss zardi_drv_nand wn=0.8u wp=0.9u
xck2 ck1 clkc vdd vss zardi_drv_inv wn=2u wp=3u

* SAMPLING EDGE INTERLOCK
* top, smp, rsti and cnv move on the same logic edge at 55 ns, and the gate lines are
* chained so that no skew of those edges can reorder them: smp's gates open only once
* gb_top has turned the top-plate switches off, and the integrator reset and every
* reference gate turn on only once both smp gates are off. At 40 ns smp closes only
* after g_rstd has opened the DAC reset.
xsmpn g_smp smpn vdd vss zardi_drv_inv
xsmpoffb smpn gb_smp smpoffb vdd vss zardi_drv_nand
xsmpoff smpoffb smpoff vdd vss zardi_drv_inv wn=1u wp=1.5u
cwsmpoff smpoff vss 10f

* INTEGRATOR RESET
* Sized for the reset gate of zardi_intcap (40 um nmos, 80 um pmos at 0.13 um), about
* 0.1 pF and 0.2 pF of gate with their wiring.
xlrsti rsti vdd smpoff sbrsti vdd vss zardi_drv_after
xrsti1 sbrsti rsti1 vdd vss zardi_drv_inv
xrsti2 rsti1 rsti2 vdd vss zardi_drv_inv wn=0.6u wp=0.9u
xrsti3 rsti2 g_rsti vdd vss zardi_drv_inv wn=1.5u wp=2.2u
xrstib1 sbrsti rstib1 vdd vss zardi_drv_inv wn=0.6u wp=0.9u
xrstib2 rstib1 gb_rsti vdd vss zardi_drv_inv wn=2u wp=3u

* INPUT SHORT
* g_hold = hold | g_rsti, so the inputs are released only after the reset gate has opened
* and no signal current reaches the gate at release. gb_hold drives the switch's charge
* dummies, one gate ahead of g_hold; the series pull-up is widened to 1.8 um for them.
xhold1 hold g_rsti gb_hold vdd vss zardi_drv_nor wn=0.6u wp=1.8u
xhold2 gb_hold g_hold vdd vss zardi_drv_inv wn=1.5u wp=2.2u

* DAC RESET
xlrstd rstd vdd sbrstd vdd vss zardi_drv_late
xrstd1 sbrstd rstd1 vdd vss zardi_drv_inv wn=0.4u wp=0.6u
xrstd2 rstd1 rstd2 vdd vss zardi_drv_inv wn=1u wp=1.5u
xrstd3 rstd2 g_rstd vdd vss zardi_drv_inv wn=3u wp=4.5u
xrstdb1 sbrstd rstdb1 vdd vss zardi_drv_inv wn=0.6u wp=0.9u
xrstdb2 rstdb1 gb_rstd vdd vss zardi_drv_inv wn=2u wp=3u

* TOP PLATES
* The weak pull-up gives gb_top a rise of about 1.3 ns at tt, slower than the DAC input
* path (about 0.45 ns). The top-plate switches kick the bottom plates while they open,
* and with a fast edge that kick pulled the integrator outputs down by up to 1.3 LSB at
* the sampling instant. The inputs are shorted by then, so the slow edge costs no
* aperture.
xltop top vdd sbtop vdd vss zardi_drv_late
xtop1 sbtop top1 vdd vss zardi_drv_inv wn=1u wp=1.5u
xtop2 top1 gb_top vdd vss zardi_drv_inv wn=3u wp=0.8u

* SAMPLING
xlsmp smp vdd sbsmp vdd vss zardi_drv_late
xksmp sbsmp gb_top g_rstd sbsmpon smpon vdd vss zardi_drv_keep
xsmpon smpon sbsmpon vdd vss zardi_drv_inv wn=0.6u wp=0.9u
xsmp1 sbsmpon smp1 vdd vss zardi_drv_inv wn=0.5u wp=0.75u
xsmp2 smp1 smp2 vdd vss zardi_drv_inv wn=2u wp=3u
xsmp3 smp2 g_smp vdd vss zardi_drv_inv wn=6u wp=9u
xsmpb1 sbsmpon smpb1 vdd vss zardi_drv_inv wn=1u wp=1.5u
xsmpb2 smpb1 gb_smp vdd vss zardi_drv_inv wn=4u wp=6u

* REFERENCE GATES
* ref_k = cnv & b_k. g_ref drives the N-side nmos, gb_ref the P-side pmos.
xlref7 cnv b7 smpoff sbref7 vdd vss zardi_drv_after
xref7 sbref7 g_ref7 vdd vss zardi_drv_inv wn=1u wp=1.5u
xrefb7a sbref7 refb7 vdd vss zardi_drv_inv wn=0.3u wp=0.45u
xrefb7 refb7 gb_ref7 vdd vss zardi_drv_inv wn=0.8u wp=1.2u
xlref6 cnv b6 smpoff sbref6 vdd vss zardi_drv_after
xref6 sbref6 g_ref6 vdd vss zardi_drv_inv wn=0.5u wp=0.75u
xrefb6a sbref6 refb6 vdd vss zardi_drv_inv
xrefb6 refb6 gb_ref6 vdd vss zardi_drv_inv wn=0.4u wp=0.6u
xlref5 cnv b5 smpoff sbref5 vdd vss zardi_drv_after
xref5 sbref5 g_ref5 vdd vss zardi_drv_inv
xrefb5a sbref5 refb5 vdd vss zardi_drv_inv
xrefb5 refb5 gb_ref5 vdd vss zardi_drv_inv
xlref4 cnv b4 smpoff sbref4 vdd vss zardi_drv_after
xref4 sbref4 g_ref4 vdd vss zardi_drv_inv
xrefb4a sbref4 refb4 vdd vss zardi_drv_inv
xrefb4 refb4 gb_ref4 vdd vss zardi_drv_inv
xlref3 cnv b3 smpoff sbref3 vdd vss zardi_drv_after
xref3 sbref3 g_ref3 vdd vss zardi_drv_inv
xrefb3a sbref3 refb3 vdd vss zardi_drv_inv
xrefb3 refb3 gb_ref3 vdd vss zardi_drv_inv
xlref2 cnv b2 smpoff sbref2 vdd vss zardi_drv_after
xref2 sbref2 g_ref2 vdd vss zardi_drv_inv
xrefb2a sbref2 refb2 vdd vss zardi_drv_inv
xrefb2 refb2 gb_ref2 vdd vss zardi_drv_inv
xlref1 cnv b1 smpoff sbref1 vdd vss zardi_drv_after
xref1 sbref1 g_ref1 vdd vss zardi_drv_inv
xrefb1a sbref1 refb1 vdd vss zardi_drv_inv
xrefb1 refb1 gb_ref1 vdd vss zardi_drv_inv
xlref0 cnv b0 smpoff sbref0 vdd vss zardi_drv_after
xref0 sbref0 g_ref0 vdd vss zardi_drv_inv
xrefb0a sbref0 refb0 vdd vss zardi_drv_inv
xrefb0 refb0 gb_ref0 vdd vss zardi_drv_inv

* MID-SCALE GATES
* zer_k = cnv & !b_k, and the dummy's zer_d = cnv. Only the pmos gate is needed.
xbinv7 b7 bb7 vdd vss zardi_drv_inv
xbinv6 b6 bb6 vdd vss zardi_drv_inv
xbinv5 b5 bb5 vdd vss zardi_drv_inv
xbinv4 b4 bb4 vdd vss zardi_drv_inv
xbinv3 b3 bb3 vdd vss zardi_drv_inv
xbinv2 b2 bb2 vdd vss zardi_drv_inv
xbinv1 b1 bb1 vdd vss zardi_drv_inv
xbinv0 b0 bb0 vdd vss zardi_drv_inv
xlzer7 cnv bb7 smpoff sbzer7 vdd vss zardi_drv_after
xzer7a sbzer7 zer7 vdd vss zardi_drv_inv wn=0.6u wp=0.9u
xzer7 zer7 gb_zer7 vdd vss zardi_drv_inv wn=2u wp=3u
xlzer6 cnv bb6 smpoff sbzer6 vdd vss zardi_drv_after
xzer6a sbzer6 zer6 vdd vss zardi_drv_inv
xzer6 zer6 gb_zer6 vdd vss zardi_drv_inv wn=1u wp=1.5u
xlzer5 cnv bb5 smpoff sbzer5 vdd vss zardi_drv_after
xzer5a sbzer5 zer5 vdd vss zardi_drv_inv
xzer5 zer5 gb_zer5 vdd vss zardi_drv_inv wn=0.5u wp=0.75u
xlzer4 cnv bb4 smpoff sbzer4 vdd vss zardi_drv_after
xzer4a sbzer4 zer4 vdd vss zardi_drv_inv
xzer4 zer4 gb_zer4 vdd vss zardi_drv_inv
xlzer3 cnv bb3 smpoff sbzer3 vdd vss zardi_drv_after
xzer3a sbzer3 zer3 vdd vss zardi_drv_inv
xzer3 zer3 gb_zer3 vdd vss zardi_drv_inv
xlzer2 cnv bb2 smpoff sbzer2 vdd vss zardi_drv_after
xzer2a sbzer2 zer2 vdd vss zardi_drv_inv
xzer2 zer2 gb_zer2 vdd vss zardi_drv_inv
xlzer1 cnv bb1 smpoff sbzer1 vdd vss zardi_drv_after
xzer1a sbzer1 zer1 vdd vss zardi_drv_inv
xzer1 zer1 gb_zer1 vdd vss zardi_drv_inv
xlzer0 cnv bb0 smpoff sbzer0 vdd vss zardi_drv_after
xzer0a sbzer0 zer0 vdd vss zardi_drv_inv
xzer0 zer0 gb_zer0 vdd vss zardi_drv_inv
xlzerd cnv vdd smpoff sbzerd vdd vss zardi_drv_after
xzerda sbzerd zerd vdd vss zardi_drv_inv
xzerd zerd gb_zerd vdd vss zardi_drv_inv

* ESTIMATED WIRING
* Gate lines into the DAC carry their own estimate in zardi_dac.
cwclkc clkc vss 5f
cwrsti g_rsti vss 20f
cwrstib gb_rsti vss 20f
cwcnv cnv vss 10f
cwhold g_hold vss 20f
cwb7 b7 vss 2f
cwb6 b6 vss 2f
cwb5 b5 vss 2f
cwb4 b4 vss 2f
cwb3 b3 vss 2f
cwb2 b2 vss 2f
cwb1 b1 vss 2f
cwb0 b0 vss 2f

.ends zardi_drv
