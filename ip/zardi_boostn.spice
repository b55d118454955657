.subckt zardi_boostn vdd vss
.ends zardi_boostn
