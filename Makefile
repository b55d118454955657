PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

.PHONY: all rtl flow gates layout layout-png plots test pytest signoff $(SIGNOFF_RUNS) channel-range channel-phase channel-skew channel-edge channel-zero sar-power crossings model-transfer model-mismatch clean

all: rtl gates
	$(SIGNOFF) sim signoff/zardi.toml channel --corner tt --samples 0

# SAR CONTROL FOR D_COSIM
rtl: build/rtl/zardi_sar

build/rtl/zardi_sar: rtl/zardi_sar.sv rtl/zardi_clock_gate.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# STOCK OPENROAD FLOW
FLOW_RESULTS := build/flow/results/ihp-sg13g2/zardi_sar/base
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

flow: $(FLOW_RESULTS)/6_final.v

$(FLOW_RESULTS)/6_final.v: rtl/zardi_sar.sv flow/zardi_clock_gate.v flow/config.mk flow/zardi_sar.sdc \
		flow/make_tracks.tcl flow/fastroute.tcl flow/corner_report.tcl flow/run_flow.sh
	flow/run_flow.sh build/flow

# SAR CONTROL ON TRANSISTORS
# The routed netlist with its wiring capacitance, which the channel's power bench simulates.
gates: build/flow/zardi_sar_gates.spice

build/flow/zardi_sar_gates.spice: $(FLOW_RESULTS)/6_final.v flow/gates_spice.py
	TMPDIR=/tmp yosys -q -p "read_liberty -lib $(LIBERTY); read_verilog $<; hierarchy -top zardi_sar; \
		write_json build/flow/zardi_sar_routed.json"
	$(PYTHON) flow/gates_spice.py build/flow/zardi_sar_routed.json $(FLOW_RESULTS)/6_final.spef \
		--cells $(STDCELL)/spice/sg13g2_stdcell.spice -o $@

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
test: rtl layout gates
	@$(MAKE) --no-print-directory -k -j 3 -O pytest $(SIGNOFF_RUNS)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout gates
	@$(MAKE) --no-print-directory -k -j 2 -O $(SIGNOFF_RUNS)

# A static pattern, since make looks up no implicit rule for a phony target.
$(SIGNOFF_RUNS): signoff-%: layout gates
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

# The routed SAR control's power with the decisions flipping, held low and held high.
sar-power: gates
	$(SIGNOFF) sim benches/records.toml sar_power --corner tt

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
