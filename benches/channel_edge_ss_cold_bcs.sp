ZARDI channel: the eight-level sweep scaled so that the 5/8 level holds 0.3 LSB above a code edge at ss_cold_bcs
.param phase = 0
.param overrange = 0

* LEVEL
* At 60 mV the 5/8 level held 143.149 LSB at ss_cold_bcs, so 60.063 mV puts it at
* 143.3 LSB, 0.3 LSB above the edge of code 143. The scale follows the blocks of the run
* recorded in doc/records-crossings.md and must be found again when the core or the DAC
* changes.
.param peak = 60.063m
.include "$ROOT/benches/channel_body.inc"
.end
