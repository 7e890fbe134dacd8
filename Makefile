SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM_DIR := build/sim
CROSSINGS := slow_cold_low,fast_hot_low,slow_fast_passives,fast_slow_passives

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
NETGEN_SETUP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
PYTHON_EXE ?= python3
LAYOUT_DIR := build/layout
SLICE_GDS := $(LAYOUT_DIR)/mazrik_slice.gds

.PHONY: all stimuli sim crossings offset-budget latch unit test clean layout drc lvs check-layout rules layout-png balance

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

# Outside CI: the latch alone on ideal wells, ten mismatch samples at typical and slow.
latch:
	@$(SIGNOFF) sim benches/latch.toml latch --corner typ,slow --samples 10 -j 2 --out build/latch; status=$$?; \
	tclsh scripts/latch_stats.tcl build/latch/spec || status=1; \
	exit $$status

unit:
	tclsh tests/all.tcl

test: unit rules
	@status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "Bench times of this run (build/signoff):"; \
	for config in $(CONFIGS); do tclsh scripts/bench_times.tcl $$(basename $$config .toml) || status=1; done; \
	echo "Pending (signoff/pending):"; \
	cat signoff/pending || status=1; \
	exit $$status

layout: $(SLICE_GDS)

$(SLICE_GDS): layout/mazrik_slice.tcl layout/extract.tcl scripts/lvs_reference.tcl scripts/drop_shorted.tcl scripts/add_extblock.py netlist/mazrik_slice.spice
	mkdir -p $(LAYOUT_DIR)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/mazrik_slice.tcl > $(LAYOUT_DIR)/magic.log 2>&1 || { tail -20 $(LAYOUT_DIR)/magic.log; rm -f $@; exit 1; }
	@if grep -q 'Error\|no free Metal4' $(LAYOUT_DIR)/magic.log; then grep 'Error\|no free Metal4' $(LAYOUT_DIR)/magic.log; rm -f $@; exit 1; fi
	$(PYTHON_EXE) scripts/add_extblock.py $@ || { rm -f $@; exit 1; }
	tclsh scripts/lvs_reference.tcl netlist/mazrik_slice.spice $(LAYOUT_DIR)/drawn.txt $(LAYOUT_DIR)/reference.spice
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl > $(LAYOUT_DIR)/extract.log 2>&1 || { tail -20 $(LAYOUT_DIR)/extract.log; rm -f $@; exit 1; }
	tclsh scripts/drop_shorted.tcl $(LAYOUT_DIR)/mazrik_slice.ext.spice $(LAYOUT_DIR)/mazrik_slice.lvs.spice

drc: $(SLICE_GDS)
	rm -rf $(LAYOUT_DIR)/drc
	$(PYTHON_EXE) $(KLAYOUT_DRC) --path=$(SLICE_GDS) --topcell=mazrik_slice --run_dir=$(LAYOUT_DIR)/drc --mp=1 --density_thr=1 --no_density > $(LAYOUT_DIR)/drc.log 2>&1; \
	$(PYTHON_EXE) scripts/drc_report.py $(LAYOUT_DIR)/drc/mazrik_slice_mazrik_slice_full.lyrdb

lvs: $(SLICE_GDS)
	cd $(LAYOUT_DIR) && netgen -batch lvs "mazrik_slice.lvs.spice mazrik_slice" "reference.spice mazrik_slice" $(NETGEN_SETUP) lvs.out > netgen.log 2>&1; \
	grep 'Final result\|Property errors\|port errors' lvs.out; \
	grep -q 'Final result: Circuits match uniquely\.$$' lvs.out && ! grep -q 'Property errors\|port errors' lvs.out

check-layout: drc lvs rules balance

# Wiring capacitance of each matched pair (wells, latch outputs, preamplifier outputs, inputs), from sign-off's extraction.
balance: $(SLICE_GDS)
	$(SIGNOFF) extract signoff/slice.toml mazrik_slice
	tclsh scripts/wiring_balance.tcl build/extracted/mazrik_slice.spice

rules: $(SLICE_GDS)
	$(PYTHON_EXE) scripts/layout_rules.py $(SLICE_GDS)

layout-png: $(SLICE_GDS)
	$(PYTHON_EXE) scripts/layout_png.py $(SLICE_GDS) doc/slice_layout.png

clean:
	rm -rf build
