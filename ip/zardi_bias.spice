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
xmnsrc ngate vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmndiode ngate ngate vss vss sg13_lv_nmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnfollow vdd ngate vrn vss sg13_lv_nmos w=32u l=1u ng=8 as=7.6p ad=6.08p ps=43.8u pd=34.1u
xmnsink vrn ibias vss vss sg13_lv_nmos w=12u l=2u ng=2 as=3.18p ad=2.28p ps=25.06u pd=12.76u ; 7.5 uA, 7 uA of it from the divider

* PMOS REGULATION POINT
xmpsnk pgate ibias vss vss sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=4.36u pd=4.36u
xmpdio pgate pgate vdd vdd sg13_lv_pmos w=1u l=1.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpfollow vss pgate vrp vrp sg13_lv_pmos w=6u l=1u ng=2 as=1.59p ad=1.14p ps=14.12u pd=6.76u
xmpsrc vrp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.12p ad=1.52p ps=17.1u pd=8.76u ; 8 uA, 7 uA of it into the divider

* OUTPUT COMMON MODE
* The divider is about 25 kohm, so vcmo and its decoupling settle within 0.3 us of the
* supply ramp. The decoupling takes the common-mode charge that the DAC reset returns.
xrc1 vrp vcmo vss rppd w=0.5u l=96u
xrc2 vcmo vrn vss rppd w=0.5u l=96u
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
.ends zardi_bias
