ZARDI channel: the eight-level sweep followed by a window at 1.5 x full scale and one at zero
.param overrange = 1
.include "$ROOT/benches/channel_body.inc"
.end
