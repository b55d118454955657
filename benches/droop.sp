probe deck
v1 a 0 {vdd}
r1 a 0 1k
.control
op
echo "probe_x = 1"
.endc
.end
