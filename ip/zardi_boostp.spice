.subckt zardi_boostp in ref out bias biasp biasc vdd vss

* TAIL AND NMOS PAIR
xmtail tail bias vss vss sg13_lv_nmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 2 uA
xmin fin in tail vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmref fref ref tail vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* FOLDED CASCODE
xmsrc1 fref biasp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA each, 1 uA left for the cascode
xmsrc2 fin biasp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcas1 mir biasc fref vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcas2 out biasc fin vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmmir1 mir mir vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmmir2 out mir vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ESTIMATED WIRING
cw1 tail vss 1f
cw2 fin vss 1f
cw3 fref vss 1f
cw4 mir vss 1f
cw5 out vss 3f
.ends zardi_boostp
