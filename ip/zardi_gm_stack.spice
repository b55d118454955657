.subckt zardi_gm_stack inp inn outp outn vcmfb xa xb ya yb gna gnb gpa gpb vbn vdd vss

* SPLIT TAILS AND DEGENERATION
xmtail1 sa vbn vss vss sg13_lv_nmos w=120u l=2u ng=15 as=24.4p ad=24.4p ps=142.9u pd=142.9u ; 75 uA, 15 fingers of the bias diode's 8 um
xmtail2 sb vbn vss vss sg13_lv_nmos w=120u l=2u ng=15 as=24.4p ad=24.4p ps=142.9u pd=142.9u
xrdeg sa sb vss rppd w=1u l=6u

* INPUT PAIR
xmin1 xa inp sa vss sg13_lv_nmos w=110u l=0.35u ng=11 as=24.7p ad=20.9p ps=140.2u pd=114.2u ; 38 um2, weak inversion for a high gm against the degeneration
xmin2 xb inn sb vss sg13_lv_nmos w=110u l=0.35u ng=11 as=24.7p ad=20.9p ps=140.2u pd=114.2u

* NMOS CASCODES
xmncas1 outn gna xa vss sg13_lv_nmos w=55u l=0.35u ng=11 as=12.4p ad=10.45p ps=73.7u pd=59.2u
xmncas2 outp gnb xb vss sg13_lv_nmos w=55u l=0.35u ng=11 as=12.4p ad=10.45p ps=73.7u pd=59.2u

* PMOS CASCODES
xmpcas1 outn gpa ya vdd sg13_lv_pmos w=110u l=0.35u ng=22 as=22.8p ad=20.9p ps=132.9u pd=118.4u
xmpcas2 outp gpb yb vdd sg13_lv_pmos w=110u l=0.35u ng=22 as=22.8p ad=20.9p ps=132.9u pd=118.4u

* PMOS SOURCES UNDER CMFB CONTROL
xmsrc1 ya vcmfb vdd vdd sg13_lv_pmos w=72.3u l=0.5u ng=14 as=14.7p ad=14.7p ps=84.6u pd=84.6u ; 7.2 x the CMFB load source, set for zero CM offset at tt
xmsrc2 yb vcmfb vdd vdd sg13_lv_pmos w=72.3u l=0.5u ng=14 as=14.7p ad=14.7p ps=84.6u pd=84.6u

* ESTIMATED WIRING
cw1 sa vss 2f
cw2 sb vss 2f
cw3 xa vss 3f
cw4 xb vss 3f
cw5 ya vss 3f
cw6 yb vss 3f
cw7 gna vss 2f
cw8 gnb vss 2f
cw9 gpa vss 2f
cw10 gpb vss 2f
cw11 outp vss 5f
cw12 outn vss 5f
cw13 vcmfb vss 5f
.ends zardi_gm_stack
