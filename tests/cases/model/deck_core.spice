.subckt zardi_core p n
r1 p n 1k
.ends zardi_core
