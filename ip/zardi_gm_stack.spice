.subckt zardi_gm_stack inp inn outp outn vsrc xa xb ya yb gna gnb gpa gpb vbn hold holdb vdd_a vdd_b vdd vss

* INPUT SHORT
* hold shorts the inputs from the end of the window through the reset, so the Gm cell stops
* integrating before the top plates open and the reset gate carries no signal at release.
* An nmos at vicm still conducts at ss_cold and 1.08 V, where a transmission gate would not.
xmhold inp hold inn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5p ad=3.8p ps=32u pd=21.52u ; about 150 ohm at ss_cold against the squarer's 2 x 2 kohm

* Half-size dummies take back the channel charge that xmhold leaves on the inputs when it
* opens. Without them the input common mode dips at release and the output CM rises 9 mV.
xmholddp inp holdb inp vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.1p ad=1.9p ps=20.62u pd=10.38u
xmholddn inn holdb inn vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.1p ad=1.9p ps=20.62u pd=10.38u

* SPLIT TAILS AND DEGENERATION
* Three units a side in two mirrored rows with dummies. The fingers are 8 um wide, exactly
* as in the reference of zardi_bias, because the kit's current per um moves by 1 to 3 %
* between 7.5 um and 8 um fingers.
xmtail1a sa vbn vss vss sg13_lv_nmos w=40u l=2u ng=5 as=8.56p ad=8.56p ps=50.14u pd=50.14u ; 75 uA a side in 15 fingers
xmtail1b sa vbn vss vss sg13_lv_nmos w=40u l=2u ng=5 as=8.56p ad=8.56p ps=50.14u pd=50.14u
xmtail1c sa vbn vss vss sg13_lv_nmos w=40u l=2u ng=5 as=8.56p ad=8.56p ps=50.14u pd=50.14u
xmtail2a sb vbn vss vss sg13_lv_nmos w=40u l=2u ng=5 as=8.56p ad=8.56p ps=50.14u pd=50.14u
xmtail2b sb vbn vss vss sg13_lv_nmos w=40u l=2u ng=5 as=8.56p ad=8.56p ps=50.14u pd=50.14u
xmtail2c sb vbn vss vss sg13_lv_nmos w=40u l=2u ng=5 as=8.56p ad=8.56p ps=50.14u pd=50.14u
xrdeg sa sb vss rppd w=1u l=6u

* INPUT PAIR
* Four units a device in a common-centroid quad, 140 um2 a device for the held-offset budget.
xmin1a xa inp sa vss sg13_lv_nmos w=50u l=0.7u ng=5 as=10.7p ad=10.7p ps=62.14u pd=62.14u
xmin1b xa inp sa vss sg13_lv_nmos w=50u l=0.7u ng=5 as=10.7p ad=10.7p ps=62.14u pd=62.14u
xmin1c xa inp sa vss sg13_lv_nmos w=50u l=0.7u ng=5 as=10.7p ad=10.7p ps=62.14u pd=62.14u
xmin1d xa inp sa vss sg13_lv_nmos w=50u l=0.7u ng=5 as=10.7p ad=10.7p ps=62.14u pd=62.14u
xmin2a xb inn sb vss sg13_lv_nmos w=50u l=0.7u ng=5 as=10.7p ad=10.7p ps=62.14u pd=62.14u
xmin2b xb inn sb vss sg13_lv_nmos w=50u l=0.7u ng=5 as=10.7p ad=10.7p ps=62.14u pd=62.14u
xmin2c xb inn sb vss sg13_lv_nmos w=50u l=0.7u ng=5 as=10.7p ad=10.7p ps=62.14u pd=62.14u
xmin2d xb inn sb vss sg13_lv_nmos w=50u l=0.7u ng=5 as=10.7p ad=10.7p ps=62.14u pd=62.14u

* NMOS CASCODES
xmncas1 outn gna xa vss sg13_lv_nmos w=55u l=0.35u ng=11 as=11.1p ad=11.1p ps=64.42u pd=64.42u
xmncas2 outp gnb xb vss sg13_lv_nmos w=55u l=0.35u ng=11 as=11.1p ad=11.1p ps=64.42u pd=64.42u

* PMOS CASCODES
xmpcas1 outn gpa ya vdd sg13_lv_pmos w=110u l=0.35u ng=22 as=22.1p ad=20.9p ps=128.8u pd=118.4u
xmpcas2 outp gpb yb vdd sg13_lv_pmos w=110u l=0.35u ng=22 as=22.1p ad=20.9p ps=128.8u pd=118.4u

* PMOS SOURCES UNDER CMFB CONTROL
* Each branch has its own supply pin, so a testbench reads its current there. Four units
* a side at 7.47 x the CMFB load source, interdigitated like the tails. The long channel
* lowers gm/I for a small current mismatch at the same area. The ratio is 2.8 % above the
* CMFB mirror's 7.27 because the tails' matched reference raised the branch current more
* than the CMFB tails' current, and it centres the start-up CM error over the corners and
* crossings with the replica bias.
xmsrc1a ya vsrc vdd_a vdd sg13_lv_pmos w=30.8u l=1.2u ng=4 as=7.7p ad=5.85p ps=48.1u pd=32.32u
xmsrc1b ya vsrc vdd_a vdd sg13_lv_pmos w=30.8u l=1.2u ng=4 as=7.7p ad=5.85p ps=48.1u pd=32.32u
xmsrc1c ya vsrc vdd_a vdd sg13_lv_pmos w=30.8u l=1.2u ng=4 as=7.7p ad=5.85p ps=48.1u pd=32.32u
xmsrc1d ya vsrc vdd_a vdd sg13_lv_pmos w=30.8u l=1.2u ng=4 as=7.7p ad=5.85p ps=48.1u pd=32.32u
xmsrc2a yb vsrc vdd_b vdd sg13_lv_pmos w=30.8u l=1.2u ng=4 as=7.7p ad=5.85p ps=48.1u pd=32.32u
xmsrc2b yb vsrc vdd_b vdd sg13_lv_pmos w=30.8u l=1.2u ng=4 as=7.7p ad=5.85p ps=48.1u pd=32.32u
xmsrc2c yb vsrc vdd_b vdd sg13_lv_pmos w=30.8u l=1.2u ng=4 as=7.7p ad=5.85p ps=48.1u pd=32.32u
xmsrc2d yb vsrc vdd_b vdd sg13_lv_pmos w=30.8u l=1.2u ng=4 as=7.7p ad=5.85p ps=48.1u pd=32.32u
.ends zardi_gm_stack
