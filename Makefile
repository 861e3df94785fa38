SIGNOFF   ?= signoff
CONFIGS   := $(wildcard signoff/*.toml)
LIMITS    := $(wildcard signoff/*.limits.toml)
CONFIGS   := $(filter-out $(LIMITS),$(CONFIGS))
SEQUENCER := build/seq/umatrim_seq.vvp

.PHONY: all rtl test pytest signoff demo sweeps times clean

all: rtl

# LOGIC
rtl: $(SEQUENCER)

$(SEQUENCER): rtl/umatrim_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# TESTS
test: pytest signoff

pytest:
	python3 -m pytest -q tests

# signoff empties its own folder on every run, so keep each verdict beside it.
signoff: rtl
	mkdir -p build/verdicts
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config 2>&1 | tee build/verdicts/$$name.txt; \
	  tail -n 1 build/verdicts/$$name.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

# DEMO
demo: rtl
	$(SIGNOFF) sim signoff/umatrim.toml write --corner tt --samples 0 | tee build/demo.txt
	@grep -h '^write ' build/signoff/umatrim.sim.write/spec/write/tt/post.log

# DESIGN-REVIEW RUNS
RATES     := rates --corner ss,sf,ff
RESET     := reset --corner tt,ss,ff,sf,fs
COMPARE   := comparator --corner tt,ss,ff,sf,fs
CMP_SWEEP := cmp_sweep --corner ss,sf,tt
BUF_SWEEP := buf_sweep --corner ss,sf,tt
BUF_LOW   := buf_low --corner tt,ss,ff,sf,fs --at vdd=1.62

# Each result file names the run that made it on its first line.
define sweep
	echo "# made by make sweeps: $(SIGNOFF) sim signoff/umatrim.toml $(1) --samples 0 (schematic)" > doc/results/$(2).txt
	$(SIGNOFF) sim signoff/umatrim.toml $(1) --samples 0 2>&1 | tee -a doc/results/$(2).txt
endef

sweeps: rtl
	mkdir -p doc/results
	$(call sweep,$(RATES),rates)
	$(call sweep,$(RESET),reset)
	$(call sweep,$(COMPARE),comparator)
	$(call sweep,$(CMP_SWEEP),cmp_sweep)
	$(call sweep,$(BUF_SWEEP),buf_sweep)
	$(call sweep,$(BUF_LOW),buf_low)

# One timed run of each row bench at tt, for the CI time table.
times: rtl
	mkdir -p doc/results
	for bench in write mismatch droop supply buffer hold startup noise; do \
	  start=$$(date +%s); $(SIGNOFF) sim signoff/umatrim.toml $$bench --corner tt --samples 0 > /dev/null 2>&1; \
	  echo "$$bench $$(( $$(date +%s) - start )) s"; \
	done | tee doc/results/times.txt
	sed -i '1i # made by make times: one signoff sim run of each row bench at tt, schematic, wall time' doc/results/times.txt

clean:
	rm -rf build
