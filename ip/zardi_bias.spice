.subckt zardi_bias vdd vss
.ends zardi_bias
