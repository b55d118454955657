.subckt zardi_drv vdd vss
.ends zardi_drv
