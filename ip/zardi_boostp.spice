.subckt zardi_boostp vdd vss
.ends zardi_boostp
