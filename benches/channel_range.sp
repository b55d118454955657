ZARDI channel: the eight-level sweep followed by windows at 1.5 and 2.5 x full scale and one at zero
.param phase = 0
.param peak = 60m
.param overrange = 1
.include "$ROOT/benches/channel_body.inc"
.end
