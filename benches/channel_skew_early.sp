ZARDI channel: the eight-level sweep with the top-plate control 30 ps earlier than the others
.param phase = 0
.param peak = 60m
.param overrange = 0
.include "$ROOT/benches/channel_body.inc"

* SKEW
* 30 fF behind the logic's 1 kohm delays the edges of smp, rsti and cnv at the driver
* inputs by about 30 ps, so top leads them.
cskewsmp smp 0 30f
cskewrsti rsti 0 30f
cskewcnv cnv 0 30f
.end
