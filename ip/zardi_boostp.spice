.subckt zardi_boostp in ref out bias biasp biasc vdd vss

* TAIL AND NMOS PAIR
xmtail tail bias vss vss sg13_lv_nmos w=6.4u l=2u ng=1 as=2.176p ad=2.176p ps=14.16u pd=14.16u ; 4 uA
xmin fin in tail vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmref fref ref tail vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* FOLDED CASCODE
xmsrc1 fref biasp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4 uA each, 2 uA left for the cascode
xmsrc2 fin biasp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcas1 mir biasc fref vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcas2 out biasc fin vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmmir1 mir mir vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long for a low gm/I against offset
xmmir2 out mir vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends zardi_boostp
