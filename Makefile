SIGNOFF   ?= signoff
CONFIGS   := $(wildcard signoff/*.toml)
LIMITS    := $(wildcard signoff/*.limits.toml)
CONFIGS   := $(filter-out $(LIMITS),$(CONFIGS))
SEQUENCER := build/seq/umatrim_seq.vvp
REFRESHER := build/seq/umatrim_seq_refresh.vvp
BLOCKS    := umatrim_core comparator buffer bias
LAYOUT    := $(patsubst %,build/gds/%.gds,$(BLOCKS))
FLOW_WORK := build/flow
FLOW_DONE := $(FLOW_WORK)/finished
GATES     := $(FLOW_WORK)/umatrim_seq.spice

.PHONY: all rtl logic layout layout-png flow power test pytest signoff demo sweeps crossed times model-report clean

all: rtl layout flow

# LOGIC
rtl: $(SEQUENCER) $(REFRESHER)

$(SEQUENCER): rtl/umatrim_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# The refresh bench's build refreshes every 160 cycles, so that its run stays short.
$(REFRESHER): rtl/umatrim_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -P umatrim_seq.REFRESH_CYCLES=160 -o $@ $<

# The sequencer's testbench and reset test, with their logs in build/logic.
logic:
	SIGNOFF_DIR=build/logic sh tb/run.sh

# LAYOUT
# PYTHON_EXE is the machine's Python with the klayout module.
layout: $(LAYOUT)

# One script a block, each importing the shared drawing helpers.
build/gds/%.gds: layout/%.py layout/draw.py
	@test -n "$(PYTHON_EXE)" || { echo "make: PYTHON_EXE, a Python with klayout.db, is not set" >&2; exit 1; }
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/$*.py $@

layout-png: $(LAYOUT)
	for block in $(BLOCKS); do $(PYTHON_EXE) layout/plot_layout.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; done

# FLOW
# The kit's stock OpenROAD flow, run afresh to the routed end with its work under build/flow.
# Yosys's abc can hang under a long TMPDIR when TERM is unset or dumb, so the flow uses /tmp.
flow: $(GATES)

$(FLOW_DONE): rtl/umatrim_seq.sv flow/config.mk flow/constraint.sdc
	@test -n "$(FLOW_HOME)" || { echo "make: FLOW_HOME, the OpenROAD flow scripts, is not set" >&2; exit 1; }
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=2 finish
	touch $@

# The routed netlist on the kit's transistors, for the write bench's replay
$(GATES): $(FLOW_DONE) $(SEQUENCER) flow/netlist.py
	python3 flow/netlist.py $(FLOW_WORK)/results/sky130hd/umatrim_seq/base $(SEQUENCER) $@

# POWER
# The flow's own power report over the busy intervals of a write record, a cross-check of the
# sequencer current that the write bench measures on transistors. It takes the tt record that
# make test leaves, or else the demo's, which it makes where it is missing.
TEST_RECORD  := build/signoff/umatrim/spec/write/tt/write.txt
DEMO_RECORD  := build/signoff/umatrim.sim.write/spec/write/tt/write.txt
POWER_RECORD ?= $(if $(wildcard $(TEST_RECORD)),$(TEST_RECORD),$(DEMO_RECORD))

power: flow $(POWER_RECORD)
	python3 -m flow.power $(POWER_RECORD) --out doc/results/power.txt

$(DEMO_RECORD):
	$(MAKE) demo

# TESTS
test: pytest signoff

pytest:
	python3 -m pytest -q tests

# signoff empties its own folder on every run, so keep each verdict beside it.
signoff: rtl layout flow
	mkdir -p build/verdicts
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config 2>&1 | tee build/verdicts/$$name.txt; \
	  tail -n 1 build/verdicts/$$name.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

# DEMO
demo: rtl layout flow
	$(SIGNOFF) sim signoff/umatrim.toml write --corner tt --samples 0 | tee build/demo.txt
	@grep -h '^write ' $(dir $(DEMO_RECORD))post.log

# DESIGN-REVIEW RUNS
RATES     := rates --corner ss,sf,ff
RESET     := reset --corner tt,ss,ff,sf,fs
COMPARE   := comparator --corner tt,ss,ff,sf,fs
CMP_WAKE  := cmp_wake --corner tt,ss,ff,sf,fs
CMP_KICK  := cmp_kick --corner tt,ss,ff,sf,fs
CMP_SWEEP := cmp_sweep --corner ss,sf,tt
BUF_SWEEP := buf_sweep --corner ss,sf,tt
BUF_LOW   := buf_low --corner tt,ss,ff,sf,fs --at vdd=1.62

# Each result file names the run that made it on its first line.
define sweep
	echo "# made by make sweeps: $(SIGNOFF) sim signoff/umatrim.toml $(1) --samples 0 ($(3))" > doc/results/$(2).txt
	$(SIGNOFF) sim signoff/umatrim.toml $(1) --samples 0 2>&1 | tee -a doc/results/$(2).txt
endef

sweeps: rtl layout
	mkdir -p doc/results
	$(call sweep,$(RATES),rates,extracted blocks)
	$(call sweep,$(RESET),reset,extracted blocks)
	$(call sweep,$(COMPARE),comparator,extracted blocks)
	$(call sweep,$(CMP_WAKE),cmp_wake,extracted blocks)
	$(call sweep,$(CMP_KICK),cmp_kick,extracted blocks)
	$(call sweep,$(CMP_SWEEP),cmp_sweep,extracted blocks)
	$(call sweep,$(BUF_SWEEP),buf_sweep,extracted blocks)
	$(call sweep,$(BUF_LOW),buf_low,extracted blocks)

# Each block's shortest bench at the crossings of process, supply, temperature and passives
# that the locked corners leave out. Failures are recorded too.
CROSSED_CORNERS := ss_cold_high,ff_hot_low,sf_hot_high,fs_cold_low,ss_rc_low,ff_rc_high
CROSSED_BENCHES := startup core hold buffer comparator

crossed: rtl layout
	mkdir -p doc/results
	echo "# made by make crossed: $(SIGNOFF) sim sweeps/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 (extracted blocks)" > doc/results/crossed.txt
	$(SIGNOFF) sim sweeps/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 2>&1 | tee -a doc/results/crossed.txt

# MODEL REPORT
# The model and drift benches at every corner (drift at 70 C, from its row), then the model's
# write-error histograms and drift records from the parameter files in their run folders.
MODEL_RUNS := build/model-report
MODEL_SIM  := $(SIGNOFF) sim signoff/umatrim.toml model drift --corner tt,ss,ff,sf,fs --samples 0 -j 3 --out $(MODEL_RUNS)

model-report: rtl layout
	mkdir -p doc/results build
	$(MODEL_SIM) 2>&1 | tee build/model-report.log
	python3 -m model.report $(MODEL_RUNS) doc/results/model_report.txt doc/model_histograms.png doc/model_drift.png --command "$(MODEL_SIM)"

# One timed run of each row bench at tt, for the CI time table.
times: rtl layout flow
	mkdir -p doc/results
	for bench in write mismatch droop supply low_trim refresh target_kick held_tc buffer hold startup noise model drift; do \
	  start=$$(date +%s); $(SIGNOFF) sim signoff/umatrim.toml $$bench --corner tt --samples 0 > /dev/null 2>&1; \
	  echo "$$bench $$(( $$(date +%s) - start )) s"; \
	done | tee doc/results/times.txt
	sed -i '1i # made by make times: one signoff sim run of each row bench at tt, schematic, wall time' doc/results/times.txt

clean:
	rm -rf build
