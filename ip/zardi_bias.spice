.subckt zardi_bias ibias vicm vrn vrp vcmo vbp vbpc vdd vss

* NMOS REFERENCE
* The reference is a Gm tail side at 1/7.5 scale in the same 8 um fingers. Its drain is held
* at the tails' own vds by a copy of the input device's fingers with its gate on vicm, so the
* tails carry 7.5 x ibias although they sit close to the triode edge.
xmref rdrain ibias vss vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=34.72u pd=17.52u
xmrcas ibias vicm rdrain vss sg13_lv_nmos w=40u l=0.7u ng=4 as=10p ad=7.6p ps=62u pd=41.52u ; input device fingers at 1.5 x its density, for vds at ff_hot

* PMOS REFERENCE
xmpsink vbp ibias vss vss sg13_lv_nmos w=3.76u l=2u ng=1 as=1.28p ad=1.28p ps=8.88u pd=8.88u ; 2.4 uA
xmpdiode vbp vbp vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* FOLD CASCODE BIAS
* The narrow upper device runs in triode and leaves the stacked diode about one Vdsat below vdd.
xmcsink vbpc ibias vss vss sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=4.36u pd=4.36u ; 0.76 uA
xmctop ctop vbpc vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcdiode vbpc vbpc ctop vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TAIL TARGET AND INPUT COMMON MODE
* A strong diode against a weak follower gives a Vgs difference that rises with temperature
* like the Vdsat of the tails. vicm sits one scaled input Vgs above it.
xmtsrc tgate vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA
xmtdiode tgate tgate vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtfollow vdd tgate stail vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmtsink stail ibias vss vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=7.36u pd=7.36u ; 1.3 uA, most of it from the replica
xmisrc vicm vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA
xmirep vicm vicm stail vss sg13_lv_nmos w=2.67u l=0.7u ng=1 as=0.908p ad=0.908p ps=6.02u pd=6.02u ; input device at 1/75 scale

* NMOS REGULATION POINT
* vrn sits one Vgs difference (a dense diode against a wider follower) above a copy of the
* tail target. The difference follows the input device's Vov, so the input devices keep 44 to
* 55 mV of vds margin over the corners. Both devices are short, so their Vth track.
xmnlevel vdd tgate nbase vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; copy of xmtfollow
xmnbase nbase ibias vss vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=7.36u pd=7.36u ; 2 uA, half from the diode
xmnsrc ngate vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmndiode ngate ngate nbase vss sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnfollow vdd ngate vrn vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmnsink vrn ibias vss vss sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=4.36u pd=4.36u ; 1 uA

* PMOS REGULATION POINT
* A diode at four times a Gm source's density against a long follower in moderate inversion
* keeps the sources 26 to 50 mV above their Vdsat over the corners. Only the follower's own
* current flows in it, so vrp does not follow the rppd corner.
xmpsnk pgate ibias vss vss sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=4.36u pd=4.36u ; 1 uA
xmpdio pgate pgate vdd vdd sg13_lv_pmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpfollow vss pgate vrp vrp sg13_lv_pmos w=9.6u l=2.4u ng=2 as=2.448p ad=1.632p ps=16.56u pd=8.28u
xmpsrc vrp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.9 uA

* OUTPUT COMMON MODE
* The divider hangs between its own copies of the two followers at twice their width, so its
* current, which follows the rppd corner, moves vtop and vbot towards each other and leaves
* vrp and vrn alone. About 7 uA of the 9 uA in each copy flows in the divider.
xmdsrc vtop vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.65p ad=1.9p ps=21.36u pd=10.76u ; 9 uA
xmdtop vss pgate vtop vtop sg13_lv_pmos w=19.2u l=2.4u ng=4 as=4.08p ad=3.264p ps=28.16u pd=16.56u
xmdbot vdd ngate vbot vss sg13_lv_nmos w=10u l=1u ng=2 as=2.65p ad=1.9p ps=21.36u pd=10.76u
xmdsink vbot ibias vss vss sg13_lv_nmos w=15u l=2u ng=2 as=5.1p ad=2.85p ps=32.72u pd=16.52u ; 9.4 uA

* The divider is 25 kohm seen from vcmo, so vcmo and its decoupling settle within 0.3 us of
* the supply ramp. The decoupling takes the common-mode charge that the DAC reset returns.
xrc1 vtop vcmo vss rppd w=0.5u l=96u
xrc2 vcmo vbot vss rppd w=0.5u l=96u
xcdec1 vcmo vss cap_cmim w=25u l=27u
xcdec2 vcmo vss cap_cmim w=25u l=27u

* ESTIMATED WIRING
cw1 ibias vss 5f
cw2 vbp vss 5f
cw3 vbpc vss 3f
cw4 vicm vss 3f
cw5 vrn vss 5f
cw6 vrp vss 5f
cw7 vcmo vss 10f
cw8 vtop vss 5f
cw9 vbot vss 5f
.ends zardi_bias
