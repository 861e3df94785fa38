SIGNOFF   ?= signoff
CONFIGS   := $(wildcard signoff/*.toml)
LIMITS    := $(wildcard signoff/*.limits.toml)
CONFIGS   := $(filter-out $(LIMITS),$(CONFIGS))
CORNERS   := tt ss ff sf fs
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
sweeps: rtl
	mkdir -p doc/results
	$(SIGNOFF) sim signoff/umatrim.toml rates --corner ss,sf,ff --samples 0 2>&1 | tee doc/results/rates.txt
	$(SIGNOFF) sim signoff/umatrim.toml reset --corner tt,ss,ff,sf,fs --samples 0 2>&1 | tee doc/results/reset.txt
	$(SIGNOFF) sim signoff/umatrim.toml comparator --corner tt,ss,ff,sf,fs --samples 0 2>&1 | tee doc/results/comparator.txt
	$(SIGNOFF) sim signoff/umatrim.toml cmp_sweep --corner ss,sf,tt --samples 0 2>&1 | tee doc/results/cmp_sweep.txt
	$(SIGNOFF) sim signoff/umatrim.toml buf_sweep --corner ss,sf,tt --samples 0 2>&1 | tee doc/results/buf_sweep.txt
	$(SIGNOFF) sim signoff/umatrim.toml buf_low --corner tt,ss,ff,sf,fs --at vdd=1.62 --samples 0 2>&1 | tee doc/results/buf_low.txt

# One timed run of each row bench at tt, for the CI time table.
times: rtl
	mkdir -p doc/results
	for bench in write mismatch droop supply buffer hold startup noise; do \
	  start=$$(date +%s); $(SIGNOFF) sim signoff/umatrim.toml $$bench --corner tt --samples 0 > /dev/null 2>&1; \
	  echo "$$bench $$(( $$(date +%s) - start )) s"; \
	done | tee doc/results/times.txt

clean:
	rm -rf build
