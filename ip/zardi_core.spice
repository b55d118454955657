.subckt zardi_core inp inn outp outn vcmo rst rstb vrn vrp vbn vbp vbpc vicm vdd vss
xgm inp inn outp outn vcmfb vrn vrp vbn vbp vbpc vdd vss zardi_gm
xcmfb outp outn vcmo vcmfb vbn vbpc vicm vdd vss zardi_cmfb
xcap outp outn vcmo rst rstb vdd vss zardi_intcap
.ends zardi_core
