.subckt zardi_dac vdd vss
.ends zardi_dac
