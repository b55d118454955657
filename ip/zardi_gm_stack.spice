.subckt zardi_gm_stack inp inn outp outn vcmfb xa xb ya yb gna gnb gpa gpb vbn vdd vss

* SPLIT TAILS AND DEGENERATION
xmtail1 sa vbn vss vss sg13_lv_nmos w=88u l=2u ng=11 as=17.92p ad=17.92p ps=104.96u pd=104.96u ; 55 uA, 11 fingers of the bias diode's 8 um
xmtail2 sb vbn vss vss sg13_lv_nmos w=88u l=2u ng=11 as=17.92p ad=17.92p ps=104.96u pd=104.96u
xrdeg sa sb vss rppd w=1u l=3u

* INPUT PAIR
xmin1 xa inp sa vss sg13_lv_nmos w=80u l=0.35u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; 25 um2 for the held-offset budget
xmin2 xb inn sb vss sg13_lv_nmos w=80u l=0.35u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* NMOS CASCODES
xmncas1 outn gna xa vss sg13_lv_nmos w=40u l=0.35u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmncas2 outp gnb xb vss sg13_lv_nmos w=40u l=0.35u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* PMOS CASCODES
xmpcas1 outn gpa ya vdd sg13_lv_pmos w=80u l=0.35u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xmpcas2 outp gpb yb vdd sg13_lv_pmos w=80u l=0.35u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* PMOS SOURCES UNDER CMFB CONTROL
xmsrc1 ya vcmfb vdd vdd sg13_lv_pmos w=53u l=0.5u ng=10 as=10.87p ad=10.87p ps=62.1u pd=62.1u ; 5.3 x the CMFB load source, set for zero CM offset at tt
xmsrc2 yb vcmfb vdd vdd sg13_lv_pmos w=53u l=0.5u ng=10 as=10.87p ad=10.87p ps=62.1u pd=62.1u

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
