ZARDI channel: the eight-level sweep scaled so that the 5/8 level holds 0.3 LSB above a code edge at ss_cold
.param phase = 0
.param overrange = 0

* LEVEL
* At 60 mV the 5/8 level held 178.32 mV (114.12 LSB) at ss_cold, so 60.092 mV puts it at
* 114.3 LSB, 0.3 LSB above the edge of code 114. The scale follows the blocks of the run
* recorded in doc/records-timing.md and must be found again when the core changes.
.param peak = 60.092m
.include "$ROOT/benches/channel_body.inc"
.end
