SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM_DIR := build/signoff/mazrik.sim.conv/spec/conv/typ

.PHONY: all stimuli sim unit test clean

all: test

stimuli:
	tclsh scripts/stimuli.tcl

sim:
	$(SIGNOFF) sim signoff/mazrik.toml conv --corner typ
	cp $(SIM_DIR)/ramp.png doc/ramp.png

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
