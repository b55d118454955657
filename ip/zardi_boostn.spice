.subckt zardi_boostn in ref out bias vdd vss

* TAIL AND PMOS PAIR
* The pair wells sit on the tail node to keep the input level near 0.3 V inside the range at 1.08 V.
xmtail tail bias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4 uA
xmin dn1 in tail tail sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmref dn2 ref tail tail sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* DIODE LOADS AND OUTPUT MIRRORS
* Narrow and long for a low gm/I, so their Vth mismatch moves the sense node less. Longer
* diodes would lift dn1 and dn2 into the pair's tail at ss_cold.
xmload1 dn1 dn1 vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload2 dn2 dn2 vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmmir1 up dn1 vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmup up up vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpull out up vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpush out dn2 vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMPENSATION
* The output pole must dominate the slow 2 uA mirrors, which the cascode gate alone does not do.
* At 384 fF the loop also settles without overshoot when the output starts to ramp, which
* keeps the first 5 ns of the window on the line that droop is measured against.
xcc out vss cap_cmim w=16u l=16u
.ends zardi_boostn
