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
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
