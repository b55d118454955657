.subckt zardi_top p n
xcore p n zardi_core
.ends zardi_top
