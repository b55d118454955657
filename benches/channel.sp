ZARDI channel: eight-level sweep, test-pin window and power of the whole channel on transistors
.param phase = 0
.param peak = 60m
.param overrange = 0
.include "$ROOT/benches/channel_body.inc"
.end
