.subckt zardi_gm vdd vss
.ends zardi_gm
