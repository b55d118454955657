ZARDI Gm cell DC gain with the cascode gates held at fixed voltages

.include "$ROOT/benches/supply_dc.inc"
.include "$ROOT/benches/core_env.inc"

* CORE BLOCKS
* The core's own blocks are not cells of the configuration, so the deck reads them itself.
.include "$ROOT/ip/zardi_gm_stack.spice"
.include "$ROOT/ip/zardi_boostn.spice"
.include "$ROOT/ip/zardi_boostp.spice"
.include "$ROOT/ip/zardi_cmfb.spice"
.include "$ROOT/ip/zardi_intcap.spice"

* REFERENCE CORE AT VOD = 0
* It sets the cascode gate voltages that the stack under test gets as fixed levels.
xstackr inpr innr outpr outnr vcmfbr xa xb ya yb gna gnb gpa gpb ibias hold holdb vdd vdd vdd 0 zardi_gm_stack
xbn1 xa vrn gna vbp vdd 0 zardi_boostn
xbn2 xb vrn gnb vbp vdd 0 zardi_boostn
xbp1 ya vrp gpa ibias vbp vbpc vdd 0 zardi_boostp
xbp2 yb vrp gpb ibias vbp vbpc vdd 0 zardi_boostp
xcmfbr outpr outnr vcmo vcmfbr ibias vbpc vicm vdd 0 zardi_cmfb
xcapr outpr outnr rst rstb vdd 0 zardi_intcap
epr srcpr incm vdiffr 0 0.5
enr srcnr incm vdiffr 0 -0.5
rspr srcpr inpr 2k
rsnr srcnr innr 2k
bservor vdiffr 0 v=0.1*tanh(1e5*(v(outnr)-v(outpr)))

* STACK UNDER TEST WITH FIXED CASCODE GATES
egna gnat 0 gna 0 1
egnb gnbt 0 gnb 0 1
egpa gpat 0 gpa 0 1
egpb gpbt 0 gpb 0 1
xstack inp inn outp outn vcmfb xat xbt yat ybt gnat gnbt gpat gpbt ibias hold holdb vdd vdd vdd 0 zardi_gm_stack
xcmfb outp outn vcmo vcmfb ibias vbpc vicm vdd 0 zardi_cmfb
xcap outp outn rst rstb vdd 0 zardi_intcap

.include "$ROOT/benches/gm_sweep.inc"
.end
