# ramp_adc build: schematics to SPICE, controller for d_cosim, sign-off

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

BUILD := build
CELLS := bias_gen vi_opamp ramp_source ramp_cap swap_network level_shifter comparator
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all build netlist cosim layout plots convert crossings test clean

all: build convert

build: netlist cosim layout

# One test-mode conversion of 0.5 V on transistors at the typical corner
convert: build
	signoff sim signoff/ramp_adc.toml convert --corner tt

netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym | $(BUILD)/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@ holds no subcircuit $*"; exit 1; }

$(BUILD)/xschem $(HOME)/.xschem:
	mkdir -p $@

cosim: $(BUILD)/cosim/adc_ctrl_cosim.vvp

$(BUILD)/cosim/adc_ctrl_cosim.vvp: rtl/adc_ctrl.sv rtl/adc_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Drawn cells: one Magic Tcl script each, writing .mag and .gds into build/layout
LAYOUTS := comparator swap_network
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: $(patsubst %,$(BUILD)/layout/%.gds,$(LAYOUTS))

$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Pictures for the documents, committed with this rule as their generator: the
# layouts, and the datasheet curves from the last signoff run of ramp_adc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
PLOT_VENV := $(BUILD)/venv

plots: layout
	for cell in $(LAYOUTS); do \
		$(KLAYOUT_PYTHON) scripts/plot_layout.py $(BUILD)/layout/$$cell.gds doc/layout_$$cell.png --width 600 || exit 1; \
	done
	test -x $(PLOT_VENV)/bin/python || python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/python -c 'import matplotlib' 2>/dev/null || $(PLOT_VENV)/bin/pip install -q matplotlib
	$(PLOT_VENV)/bin/python scripts/plot_datasheet.py $(BUILD)/signoff/ramp_adc doc

# Shortest bench of each block at the range crossings, outside CI
CROSSING_BENCHES := bias_startup vi_loop ramp_current ramp_reset swap_offset comparator_noise level_shift
CROSSING_CORNERS := ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,ff_hot_wcs,ss_cold_bcs

crossings: build
	signoff sim crossings/ramp_adc_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j 3 --out $(BUILD)/crossings

clean:
	rm -rf $(BUILD)

# Tests and sign-off of every configuration; the pending list is printed whatever the verdict
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, each into its own log, because the
# converter's run ends on a few long benches that leave cores idle.
test: build
	$(PYTHON) -m pytest -q tests
	status=0; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > $(BUILD)/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/$$(basename $$config .toml).signoff.log; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status
