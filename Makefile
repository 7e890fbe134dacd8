SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM_DIR := build/sim
CROSSINGS := slow_cold_low,fast_hot_low,slow_fast_passives,fast_slow_passives

.PHONY: all stimuli sim crossings offset-budget unit test clean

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

# Outside CI: each block's shortest bench at the four crossing cases, then doc/crossings.rst.
crossings:
	@mkdir -p build; \
	$(SIGNOFF) sim benches/crossings.toml bias pdn kick recov --corner $(CROSSINGS) -j 2 \
		--out build/crossings > build/crossings.log 2>&1; status=$$?; \
	cat build/crossings.log; \
	tclsh scripts/crossings.tcl build/crossings.log doc/crossings.rst || status=1; \
	exit $$status

# Outside CI: threshold sensitivity to each mismatch draw, then doc/offset_budget.rst.
offset-budget:
	@$(SIGNOFF) sim benches/budget.toml budget --corner typ,slow -j 2 --out build/budget; status=$$?; \
	tclsh scripts/offset_budget.tcl build/budget/spec doc/offset_budget.rst || status=1; \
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
