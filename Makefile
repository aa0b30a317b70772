# ramp_adc build: schematics to SPICE, controller for d_cosim, sign-off

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

BUILD := build
CELLS := bias_gen vi_opamp ramp_source ramp_cap swap_network level_shifter comparator
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all build netlist cosim convert test clean

all: build convert

build: netlist cosim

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

clean:
	rm -rf $(BUILD)

# Tests and sign-off of every configuration; the pending list is printed whatever the verdict
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: build
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status
