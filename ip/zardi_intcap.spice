.subckt zardi_intcap vdd vss
.ends zardi_intcap
