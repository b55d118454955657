PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl test pytest signoff channel-range channel-phase channel-skew channel-edge clean

all: rtl
	$(SIGNOFF) sim signoff/zardi.toml channel --corner tt --samples 0

# SAR CONTROL FOR D_COSIM
rtl: build/rtl/zardi_sar

build/rtl/zardi_sar: rtl/zardi_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# TESTS
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# RECORDS OUTSIDE CI
channel-range: rtl
	$(SIGNOFF) sim benches/records.toml channel_range --corner tt --samples 0

channel-phase: rtl
	$(SIGNOFF) sim signoff/zardi.toml channel_phase --corner tt --samples 0

# One run at a time, each against the plain sweep at the same corner.
channel-skew: rtl
	@status=0; for corner in ss_cold ff_hot; do \
	  for bench in channel channel_skew_late channel_skew_early; do \
	    $(SIGNOFF) sim benches/records.toml $$bench --corner $$corner --samples 0 || status=1; \
	  done; \
	done; exit $$status

channel-edge: rtl
	$(SIGNOFF) sim benches/records.toml channel_edge --corner ss_cold --samples 0

clean:
	rm -rf build
