ZARDI channel: the eight-level sweep with the pulse train moved by half a pulse period
.param phase = {10n / 3}
.param peak = 60m
.param overrange = 0
.include "$ROOT/benches/channel_body.inc"
.end
