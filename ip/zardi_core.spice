* zardi_afe joins vcmfb to vsrc, each sense node to its aux input and vdd_a, vdd_b to vdd.
* The loop and start-up testbenches make the same joins, or break one of them.
.subckt zardi_core inp inn outp outn vcmo rst rstb hold holdb vrn vrp vbn vbp vbpc vicm
+ vcmfb vsrc xa xb ya yb aux_xa aux_xb aux_ya aux_yb vdd_a vdd_b vdd vss
xgm inp inn outp outn vsrc xa xb ya yb aux_xa aux_xb aux_ya aux_yb vrn vrp vbn vbp vbpc hold holdb vdd_a vdd_b vdd vss zardi_gm
xcmfb outp outn vcmo vcmfb vbn vbpc vicm vdd vss zardi_cmfb
xcap outp outn rst rstb vdd vss zardi_intcap
.ends zardi_core
