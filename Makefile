PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

.PHONY: all rtl flow layout layout-png plots test pytest signoff $(SIGNOFF_RUNS) channel-range channel-phase channel-skew channel-edge channel-zero crossings model-transfer model-mismatch clean

all: rtl
	$(SIGNOFF) sim signoff/zardi.toml channel --corner tt --samples 0

# SAR CONTROL FOR D_COSIM
rtl: build/rtl/zardi_sar

build/rtl/zardi_sar: rtl/zardi_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# STOCK OPENROAD FLOW
flow:
	flow/run_flow.sh build/flow

# DRAWN CORE
layout: build/layout/zardi_core.gds

build/layout/zardi_core.gds: layout/zardi_core.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/zardi_core.py -rd out=$@

layout-png: build/layout/zardi_core.gds
	klayout -zz -r layout/render.py -rd gds=$< -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
		-rd png=doc/zardi_core_layout.png -rd width=900 -rd height=1200

# DATASHEET CURVES
# Drawn from the run folders that the last `make test` left.
plots:
	$(PYTHON) doc/plots.py build/signoff/zardi/spec --out doc

# TESTS
# pytest and each configuration's sign-off run side by side, each printing its output
# as one block when it ends; -k lets every run finish when another one fails.
test: rtl layout
	@$(MAKE) --no-print-directory -k -j 3 -O pytest $(SIGNOFF_RUNS)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@$(MAKE) --no-print-directory -k -j 2 -O $(SIGNOFF_RUNS)

# A static pattern, since make looks up no implicit rule for a phony target.
$(SIGNOFF_RUNS): signoff-%: layout
	$(SIGNOFF) run signoff/$*.toml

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

# The held offset in the channel's own window, beside the held_offset row's core bench.
channel-zero: rtl layout
	$(SIGNOFF) sim benches/records.toml channel_zero --corner tt --samples 30

# Each block's shortest bench at the crossings and the three corners, one bench at a time,
# then the channel and the sweep with a level just above a code edge at the two cold bcs crossings.
CROSSING_BENCHES := droop gm_ac cmfb_loop boost_loop startup startup_stuck gm_lin comp drv dac
crossings: rtl layout
	mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --samples 0 > build/crossings/$$bench.log 2>&1 || status=1; \
	  grep '^row' build/crossings/$$bench.log || true; \
	done; \
	for corner in ss_cold_bcs tt_cold_bcs; do \
	  $(SIGNOFF) sim benches/crossings.toml channel --corner $$corner --samples 0 > build/crossings/channel_$$corner.log 2>&1 || status=1; \
	  grep '^row' build/crossings/channel_$$corner.log || true; \
	  $(SIGNOFF) sim benches/crossings.toml channel_edge_$$corner --corner $$corner --samples 0 > build/crossings/channel_edge_$$corner.log 2>&1 || status=1; \
	  grep '^row' build/crossings/channel_edge_$$corner.log || true; \
	done; exit $$status

# MODEL RECORDS
# The model's parameters at each corner, then its transfer over all codes from them.
MODEL_CORNERS := tt ss_cold ff_hot
model-transfer: layout
	mkdir -p build/model-records
	@status=0; for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim benches/model_records.toml model_transfer --corner $$corner -j 1 \
	    --out build/model-records/$$corner || status=1; \
	done; exit $$status

build/model-records/parameters_tt.json: build/layout/zardi_core.gds
	mkdir -p build/model-records
	$(SIGNOFF) sim benches/model_records.toml model_transfer --corner tt -j 1 --out build/model-records/tt

# Each sample runs the Gm cell's DC and AC decks and the comparator ramp, two at a time.
model-mismatch: build/model-records/parameters_tt.json
	$(SIGNOFF) sim benches/model_records.toml model_mismatch --corner tt --samples 200 -j 2 \
	  --out build/model-records/mismatch

clean:
	rm -rf build
