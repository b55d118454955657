.subckt zardi_cmfb vdd vss
.ends zardi_cmfb
