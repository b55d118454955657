* The boosters sit outside the stack, and each one's input is a pin of its own, so that a
* testbench can open one loop at an aux input.
.subckt zardi_gm inp inn outp outn vsrc xa xb ya yb aux_xa aux_xb aux_ya aux_yb
+ vrn vrp vbn vbp vbpc hold holdb vdd_a vdd_b vdd vss
xstack inp inn outp outn vsrc xa xb ya yb gna gnb gpa gpb vbn hold holdb vdd_a vdd_b vdd vss zardi_gm_stack
xbn1 aux_xa vrn gna vbp vdd vss zardi_boostn
xbn2 aux_xb vrn gnb vbp vdd vss zardi_boostn
xbp1 aux_ya vrp gpa vbn vbp vbpc vdd vss zardi_boostp
xbp2 aux_yb vrp gpb vbn vbp vbpc vdd vss zardi_boostp
.ends zardi_gm
