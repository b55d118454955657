ZARDI channel: the eight-level sweep with the top-plate control 30 ps later than the others
.param phase = 0
.param peak = 60m
.param overrange = 0
.include "$ROOT/benches/channel_body.inc"

* SKEW
* 30 fF behind the logic's 1 kohm delays the edges of top at the driver input by about
* 30 ps, and the driver passes the delay on to gb_top unchanged in shape.
cskew top 0 30f
.end
