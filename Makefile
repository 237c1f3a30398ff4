# Deskew DLL build
PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

BUILD := build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
RTL := $(wildcard rtl/*.sv)
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

.PHONY: all cells rtl layout venv test loop loop-full loop-behavioural signoff clean model-sweep crossings \
  plots results-table flow retime-output

all: cells rtl layout venv

# XSCHEM LEAVES
cells: $(CELL_NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# FINE SECTION LAYOUT
# Magic exits 0 on many errors, so its log is read as well.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(BUILD)/layout/dsk_fine.gds

$(BUILD)/layout/dsk_fine.gds: layout/dsk_fine.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) $(abspath $(@D)) \
	  > dsk_fine.log 2>&1 || { cat dsk_fine.log; rm -f dsk_fine.gds; exit 1; }
	@if grep -i 'error' $(@D)/dsk_fine.log; then rm -f $@; exit 1; fi
	@grep '^DRC_COUNT' $(@D)/dsk_fine.log
	@test -s $@

# LOGIC
rtl: $(BUILD)/rtl/dll_ctrl.vvp $(BUILD)/rtl/dll_ctrl_cosim.vvp

$(BUILD)/rtl/dll_ctrl.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s dll_ctrl $(RTL)

$(BUILD)/rtl/dll_ctrl_cosim.vvp: benches/cosim/dll_ctrl_cosim.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s dll_ctrl_cosim benches/cosim/dll_ctrl_cosim.sv $(RTL)

# Stock OpenROAD flow on dll_ctrl, about 5 minutes on two cores; results in build/flow
flow: rtl
	flow/run.sh $(BUILD)/flow

# Retime flops' clock-to-output for the flow's SDC, at tt, ss and ff. Not in CI; the deck has no row,
# so a configuration beside the build names it.
retime-output: all
	@mkdir -p $(BUILD)/retime
	printf 'include = ["signoff/deskew.toml"]\n\n[[bench]]\nname = "retime_output"\ndeck = "benches/retime_output.sp"\n' \
	  > $(BUILD)/retime/retime.toml
	signoff sim $(BUILD)/retime/retime.toml retime_output --corner tt,ss,ff -j 1 --out $(BUILD)/sim-retime

# Behavioural loop around the logic: a design aid, never a signed figure.
loop-behavioural: rtl
	@mkdir -p $(BUILD)/loop_behavioural
	for f in 600e6 300e6; do \
	  sed "s/^\.param fin=.*/.param fin=$$f/" benches/loop_behavioural.sp > $(BUILD)/loop_behavioural/loop_$$f.sp; \
	  ngspice -b $(BUILD)/loop_behavioural/loop_$$f.sp > $(BUILD)/loop_behavioural/loop_$$f.log 2>&1; \
	  grep -E '^(fin_hz|lock_cycles_from_reset|last_edge_difference_ps|cal_error_at_end)' $(BUILD)/loop_behavioural/loop_$$f.log || exit 1; \
	  grep -qE '^lock_cycles_from_reset [0-9]+' $(BUILD)/loop_behavioural/loop_$$f.log || exit 1; \
	done

# PYTHON
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: all
	$(PYTHON) -m pytest -q tests

loop: all
	signoff sim signoff/deskew.toml loop --corner tt

# Whole loop on transistors at tt, about 3 CPU hours and 80 minutes of wall time. Not in CI.
# The bench's time-out fits the two-run form, so a configuration beside the build raises its patience.
loop-full: all
	printf 'include = ["signoff/deskew.toml"]\npatience = 4\n' > $(BUILD)/loop_full.toml
	signoff sim $(BUILD)/loop_full.toml loop --corner tt -D loop_args=--full --out $(BUILD)/signoff-loop-full

# Loop model over 21 frequencies from 300 to 600 MHz at every corner, about 8 CPU minutes a corner.
# Not in CI; the tables go to build/model_sweep. A corner fails only if it wrote no table, since
# the rows it misses are the sweep's result.
model-sweep: all
	@mkdir -p $(BUILD)/model_sweep
	for corner in tt ss ff; do \
	  rm -f $(BUILD)/model_sweep/$$corner.md; \
	  signoff sim signoff/deskew.toml model --corner $$corner -j 1 --out $(BUILD)/signoff-model-sweep \
	    -D model_args=--sweep=$(abspath $(BUILD))/model_sweep/$$corner.md; \
	  test -s $(BUILD)/model_sweep/$$corner.md || exit 1; \
	done
	for corner in tt ss ff; do echo "$$corner"; cat $(BUILD)/model_sweep/$$corner.md; done

# Shortest bench of each block at the crossings of the specification's ranges, once before the
# corners are closed. Not in CI. The tdc bench runs two ngspice processes of its own, so it runs on
# its own. A missed row is a result, so the table is written either way.
CROSSINGS := ss_cold,ff_hot_low,ss_bcs,ff_wcs
crossings: all
	@mkdir -p $(BUILD)/crossings
	-signoff sim benches/crossings.toml line duty pd refbuf tree div4 --corner $(CROSSINGS) --samples 0 -j 2 \
	  --out $(BUILD)/crossings/blocks > $(BUILD)/crossings/blocks.log 2>&1
	-signoff sim benches/crossings.toml tdc --corner $(CROSSINGS) -j 1 \
	  --out $(BUILD)/crossings/tdc > $(BUILD)/crossings/tdc.log 2>&1
	$(PYTHON) benches/crossings.py benches/crossings.toml line,duty,tdc,pd,refbuf,tree,div4 \
	  $(BUILD)/crossings/blocks $(BUILD)/crossings/tdc > $(BUILD)/crossings/table.md
	cat $(BUILD)/crossings/table.md

signoff: all
	signoff run signoff/deskew.toml

# PLOTS AND RESULTS OF A SIGNOFF RUN
# The commit in each plot's footer is that of the clean clone holding RUN, unless COMMIT names it.
RUN ?= $(BUILD)/signoff
RUN_COMMIT = $(if $(COMMIT),--commit $(COMMIT))

plots: venv
	$(PYTHON) doc/plots/plot_delay_codes.py $(RUN) $(RUN_COMMIT)
	$(PYTHON) doc/plots/plot_model_lock.py $(RUN) $(RUN_COMMIT)

results-table: venv
	$(PYTHON) doc/results_table.py $(RUN)

clean:
	rm -rf $(BUILD)
