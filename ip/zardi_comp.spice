.subckt zardi_comp vdd vss
.ends zardi_comp
