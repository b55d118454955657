ZARDI channel: held offset at zero input in the channel's own first windows
.param phase = 0
.param peak = 0
.param overrange = 0
.include "$ROOT/benches/channel_body.inc"

* Two windows are enough for the held offset, with the drivers' edges, the DAC's reset
* and rejoin and the squarer's source impedance of the sweep around the core.
.param windows = 2

.control
* First window
meas tran t_first when v(gb_top)=$&vh rise=1 td=153n
meas tran p_first find v(outp) at=$&t_first
meas tran n_first find v(outn) at=$&t_first
let first_lsb = (p_first - n_first) * 256 / 0.4
echo "zero_first_lsb = $&first_lsb"

* Second window
meas tran t_second when v(gb_top)=$&vh rise=1 td=253n
meas tran p_second find v(outp) at=$&t_second
meas tran n_second find v(outn) at=$&t_second
let second_lsb = (p_second - n_second) * 256 / 0.4
echo "zero_second_lsb = $&second_lsb"
.endc
.end
