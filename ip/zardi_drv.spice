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

.subckt zardi_drv rsti rstd top smp cnv hold b7 b6 b5 b4 b3 b2 b1 b0 clk
+ g_rsti gb_rsti g_hold gb_hold g_rstd gb_rstd gb_top g_smp gb_smp
+ g_ref7 gb_ref7 g_ref6 gb_ref6 g_ref5 gb_ref5 g_ref4 gb_ref4
+ g_ref3 gb_ref3 g_ref2 gb_ref2 g_ref1 gb_ref1 g_ref0 gb_ref0
+ gb_zer7 gb_zer6 gb_zer5 gb_zer4 gb_zer3 gb_zer2 gb_zer1 gb_zer0 gb_zerd clkc
+ vdd vss

* COMPARATOR CLOCK
xck1 clk ck1 vdd vss zardi_drv_inv wn=0.6u wp=0.9u
xck2 ck1 clkc vdd vss zardi_drv_inv wn=2u wp=3u

* INTEGRATOR RESET
* Sized for the reset gate of zardi_intcap (40 um nmos, 80 um pmos).
xlrsti rsti vdd sbrsti vdd vss zardi_drv_late
xrsti1 sbrsti rsti1 vdd vss zardi_drv_inv wn=0.4u wp=0.6u
xrsti2 rsti1 rsti2 vdd vss zardi_drv_inv wn=1.5u wp=2.2u
xrsti3 rsti2 g_rsti vdd vss zardi_drv_inv wn=5u wp=7.5u
xrstib1 sbrsti rstib1 vdd vss zardi_drv_inv wn=1u wp=1.5u
xrstib2 rstib1 gb_rsti vdd vss zardi_drv_inv wn=5u wp=7.5u

* INPUT SHORT
* gb_hold drives the switch's charge dummies, one gate ahead of g_hold.
xhold1 hold gb_hold vdd vss zardi_drv_inv wn=0.6u wp=0.9u
xhold2 gb_hold g_hold vdd vss zardi_drv_inv wn=1.5u wp=2.2u

* DAC RESET
xlrstd rstd vdd sbrstd vdd vss zardi_drv_late
xrstd1 sbrstd rstd1 vdd vss zardi_drv_inv wn=0.4u wp=0.6u
xrstd2 rstd1 rstd2 vdd vss zardi_drv_inv wn=1u wp=1.5u
xrstd3 rstd2 g_rstd vdd vss zardi_drv_inv wn=3u wp=4.5u
xrstdb1 sbrstd rstdb1 vdd vss zardi_drv_inv wn=0.6u wp=0.9u
xrstdb2 rstdb1 gb_rstd vdd vss zardi_drv_inv wn=2u wp=3u

* TOP PLATES
xltop top vdd sbtop vdd vss zardi_drv_late
xtop1 sbtop top1 vdd vss zardi_drv_inv wn=1u wp=1.5u
xtop2 top1 gb_top vdd vss zardi_drv_inv wn=3u wp=4.5u

* SAMPLING
xlsmp smp vdd sbsmp vdd vss zardi_drv_late
xsmp1 sbsmp smp1 vdd vss zardi_drv_inv wn=0.5u wp=0.75u
xsmp2 smp1 smp2 vdd vss zardi_drv_inv wn=2u wp=3u
xsmp3 smp2 g_smp vdd vss zardi_drv_inv wn=6u wp=9u
xsmpb1 sbsmp smpb1 vdd vss zardi_drv_inv wn=1u wp=1.5u
xsmpb2 smpb1 gb_smp vdd vss zardi_drv_inv wn=4u wp=6u

* REFERENCE GATES
* ref_k = cnv & b_k; g_ref drives the N-side nmos, gb_ref the P-side pmos.
xlref7 cnv b7 sbref7 vdd vss zardi_drv_late
xref7 sbref7 g_ref7 vdd vss zardi_drv_inv wn=1u wp=1.5u
xrefb7a sbref7 refb7 vdd vss zardi_drv_inv wn=0.3u wp=0.45u
xrefb7 refb7 gb_ref7 vdd vss zardi_drv_inv wn=0.8u wp=1.2u
xlref6 cnv b6 sbref6 vdd vss zardi_drv_late
xref6 sbref6 g_ref6 vdd vss zardi_drv_inv wn=0.5u wp=0.75u
xrefb6a sbref6 refb6 vdd vss zardi_drv_inv
xrefb6 refb6 gb_ref6 vdd vss zardi_drv_inv wn=0.4u wp=0.6u
xlref5 cnv b5 sbref5 vdd vss zardi_drv_late
xref5 sbref5 g_ref5 vdd vss zardi_drv_inv
xrefb5a sbref5 refb5 vdd vss zardi_drv_inv
xrefb5 refb5 gb_ref5 vdd vss zardi_drv_inv
xlref4 cnv b4 sbref4 vdd vss zardi_drv_late
xref4 sbref4 g_ref4 vdd vss zardi_drv_inv
xrefb4a sbref4 refb4 vdd vss zardi_drv_inv
xrefb4 refb4 gb_ref4 vdd vss zardi_drv_inv
xlref3 cnv b3 sbref3 vdd vss zardi_drv_late
xref3 sbref3 g_ref3 vdd vss zardi_drv_inv
xrefb3a sbref3 refb3 vdd vss zardi_drv_inv
xrefb3 refb3 gb_ref3 vdd vss zardi_drv_inv
xlref2 cnv b2 sbref2 vdd vss zardi_drv_late
xref2 sbref2 g_ref2 vdd vss zardi_drv_inv
xrefb2a sbref2 refb2 vdd vss zardi_drv_inv
xrefb2 refb2 gb_ref2 vdd vss zardi_drv_inv
xlref1 cnv b1 sbref1 vdd vss zardi_drv_late
xref1 sbref1 g_ref1 vdd vss zardi_drv_inv
xrefb1a sbref1 refb1 vdd vss zardi_drv_inv
xrefb1 refb1 gb_ref1 vdd vss zardi_drv_inv
xlref0 cnv b0 sbref0 vdd vss zardi_drv_late
xref0 sbref0 g_ref0 vdd vss zardi_drv_inv
xrefb0a sbref0 refb0 vdd vss zardi_drv_inv
xrefb0 refb0 gb_ref0 vdd vss zardi_drv_inv

* MID-SCALE GATES
* zer_k = cnv & !b_k, and the dummy's zer_d = cnv; only the pmos gate is needed.
xbinv7 b7 bb7 vdd vss zardi_drv_inv
xbinv6 b6 bb6 vdd vss zardi_drv_inv
xbinv5 b5 bb5 vdd vss zardi_drv_inv
xbinv4 b4 bb4 vdd vss zardi_drv_inv
xbinv3 b3 bb3 vdd vss zardi_drv_inv
xbinv2 b2 bb2 vdd vss zardi_drv_inv
xbinv1 b1 bb1 vdd vss zardi_drv_inv
xbinv0 b0 bb0 vdd vss zardi_drv_inv
xlzer7 cnv bb7 sbzer7 vdd vss zardi_drv_late
xzer7a sbzer7 zer7 vdd vss zardi_drv_inv wn=0.6u wp=0.9u
xzer7 zer7 gb_zer7 vdd vss zardi_drv_inv wn=2u wp=3u
xlzer6 cnv bb6 sbzer6 vdd vss zardi_drv_late
xzer6a sbzer6 zer6 vdd vss zardi_drv_inv
xzer6 zer6 gb_zer6 vdd vss zardi_drv_inv wn=1u wp=1.5u
xlzer5 cnv bb5 sbzer5 vdd vss zardi_drv_late
xzer5a sbzer5 zer5 vdd vss zardi_drv_inv
xzer5 zer5 gb_zer5 vdd vss zardi_drv_inv wn=0.5u wp=0.75u
xlzer4 cnv bb4 sbzer4 vdd vss zardi_drv_late
xzer4a sbzer4 zer4 vdd vss zardi_drv_inv
xzer4 zer4 gb_zer4 vdd vss zardi_drv_inv
xlzer3 cnv bb3 sbzer3 vdd vss zardi_drv_late
xzer3a sbzer3 zer3 vdd vss zardi_drv_inv
xzer3 zer3 gb_zer3 vdd vss zardi_drv_inv
xlzer2 cnv bb2 sbzer2 vdd vss zardi_drv_late
xzer2a sbzer2 zer2 vdd vss zardi_drv_inv
xzer2 zer2 gb_zer2 vdd vss zardi_drv_inv
xlzer1 cnv bb1 sbzer1 vdd vss zardi_drv_late
xzer1a sbzer1 zer1 vdd vss zardi_drv_inv
xzer1 zer1 gb_zer1 vdd vss zardi_drv_inv
xlzer0 cnv bb0 sbzer0 vdd vss zardi_drv_late
xzer0a sbzer0 zer0 vdd vss zardi_drv_inv
xzer0 zer0 gb_zer0 vdd vss zardi_drv_inv
xlzerd cnv vdd sbzerd vdd vss zardi_drv_late
xzerda sbzerd zerd vdd vss zardi_drv_inv
xzerd zerd gb_zerd vdd vss zardi_drv_inv

* ESTIMATED WIRING
* Gate lines into the DAC carry their own estimate in zardi_dac.
cwclkc clkc vss 5f
cwrsti g_rsti vss 20f
cwrstib gb_rsti vss 20f
cwcnv cnv vss 10f
cwb7 b7 vss 2f
cwb6 b6 vss 2f
cwb5 b5 vss 2f
cwb4 b4 vss 2f
cwb3 b3 vss 2f
cwb2 b2 vss 2f
cwb1 b1 vss 2f
cwb0 b0 vss 2f

.ends zardi_drv
