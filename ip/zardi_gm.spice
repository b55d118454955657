.subckt zardi_gm inp inn outp outn vcmfb vrn vrp vbn vbp vbpc vdd vss

* SPLIT TAILS AND DEGENERATION
xmtail1 sa vbn vss vss sg13_lv_nmos w=44u l=1u ng=11 as=8.96p ad=8.96p ps=52.48u pd=52.48u ; 55 uA, 11 fingers of the bias diode's 4 um
xmtail2 sb vbn vss vss sg13_lv_nmos w=44u l=1u ng=11 as=8.96p ad=8.96p ps=52.48u pd=52.48u
xrdeg sa sb vss rppd w=1u l=7u

* INPUT PAIR
xmin1 xa inp sa vss sg13_lv_nmos w=80u l=0.35u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; 25 um2 for the held-offset budget
xmin2 xb inn sb vss sg13_lv_nmos w=80u l=0.35u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* NMOS CASCODES AND BOOSTERS
xmncas1 outn gna xa vss sg13_lv_nmos w=40u l=0.35u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmncas2 outp gnb xb vss sg13_lv_nmos w=40u l=0.35u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xbn1 xa vrn gna vbp vdd vss zardi_boostn
xbn2 xb vrn gnb vbp vdd vss zardi_boostn

* PMOS CASCODES AND BOOSTERS
xmpcas1 outn gpa ya vdd sg13_lv_pmos w=80u l=0.35u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xmpcas2 outp gpb yb vdd sg13_lv_pmos w=80u l=0.35u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xbp1 ya vrp gpa vbn vbp vbpc vdd vss zardi_boostp
xbp2 yb vrp gpb vbn vbp vbpc vdd vss zardi_boostp

* PMOS SOURCES UNDER CMFB CONTROL
xmsrc1 ya vcmfb vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=10.25p ad=10.25p ps=59.1u pd=59.1u ; 5 x the CMFB diode, which makes up for its higher vds
xmsrc2 yb vcmfb vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=10.25p ad=10.25p ps=59.1u pd=59.1u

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
.ends zardi_gm
