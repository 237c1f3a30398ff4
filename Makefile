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

.PHONY: all cells rtl venv test loop loop-behavioural signoff clean

all: cells rtl venv

# XSCHEM LEAVES
cells: $(CELL_NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# LOGIC
rtl: $(BUILD)/rtl/dll_ctrl.vvp $(BUILD)/rtl/dll_ctrl_cosim.vvp

$(BUILD)/rtl/dll_ctrl.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s dll_ctrl $(RTL)

$(BUILD)/rtl/dll_ctrl_cosim.vvp: benches/cosim/dll_ctrl_cosim.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s dll_ctrl_cosim benches/cosim/dll_ctrl_cosim.sv $(RTL)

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

signoff: all
	signoff run signoff/deskew.toml

clean:
	rm -rf $(BUILD)
