* The boosters sit outside the stack so that a testbench can open one loop at an aux input.
.subckt zardi_gm inp inn outp outn vcmfb vrn vrp vbn vbp vbpc vdd vss
xstack inp inn outp outn vcmfb xa xb ya yb gna gnb gpa gpb vbn vdd vss zardi_gm_stack
xbn1 xa vrn gna vbp vdd vss zardi_boostn
xbn2 xb vrn gnb vbp vdd vss zardi_boostn
xbp1 ya vrp gpa vbn vbp vbpc vdd vss zardi_boostp
xbp2 yb vrp gpb vbn vbp vbpc vdd vss zardi_boostp
.ends zardi_gm
