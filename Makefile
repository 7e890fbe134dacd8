SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM_DIR := build/sim

.PHONY: all stimuli sim unit test clean

all: test

stimuli:
	tclsh scripts/stimuli.tcl

# The plot is copied whenever the run wrote one, and the exit status is signoff's.
sim:
	@$(SIGNOFF) sim benches/sim.toml ramp --corner typ --out $(SIM_DIR); status=$$?; \
	if [ -f $(SIM_DIR)/spec/ramp/typ/ramp.png ]; then \
		cp $(SIM_DIR)/spec/ramp/typ/ramp.png doc/ramp.png && echo "sim: wrote doc/ramp.png"; \
	else \
		echo "sim: the ramp run wrote no plot"; [ $$status -ne 0 ] || status=1; \
	fi; \
	exit $$status

unit:
	tclsh tests/all.tcl

test: unit
	@status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "Bench times of this run (build/signoff):"; \
	for config in $(CONFIGS); do tclsh scripts/bench_times.tcl $$(basename $$config .toml) || status=1; done; \
	echo "Pending (signoff/pending):"; \
	cat signoff/pending || status=1; \
	exit $$status

clean:
	rm -rf build
