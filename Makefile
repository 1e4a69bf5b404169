# vismash build and test

PYTHON ?= python3
XSCHEM_RC := design/xschemrc
SCHEMATICS := $(wildcard design/*.sch)
NETLISTS := $(patsubst design/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN_DIR := build/signoff/adc.sim.adc/spec/adc/tt

.PHONY: all netlist unit signoff test phase-sweep clean

# Convert at the typical corner and plot the spectrum
all: netlist
	signoff sim signoff/adc.toml adc --corner tt
	$(PYTHON) -m vismash.adc_post --data $(RUN_DIR)/adc.dat --plot build/adc_spectrum_tt.png

STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

netlist: $(NETLISTS) build/phase_load.spice

# Sum the converter's gate load on each clock phase, for the block benches
build/phase_load.spice: $(NETLISTS) $(wildcard spice/*.spice) vismash/phaseload.py
	$(PYTHON) -m vismash.phaseload --output $@ $(NETLISTS) $(wildcard spice/*.spice) $(STDCELLS)

# Netlist each leaf as a subcircuit; one xschem at a time, with undo in memory, because
# many runs started in the same second can exit 1 without a netlist.
build/xschem/%.spice: design/%.sch $(wildcard design/sym/*.sym) $(XSCHEM_RC)
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@cd design && xschem --rcfile xschemrc -n -s -q -x -o ../build/xschem \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $*.sch >/dev/null
	@test -s $@ || { echo "error: xschem wrote no netlist for $*"; exit 1; }
	@! grep -n "IS MISSING\| as= \| ad= \| ps= \| pd= \|=$$" $@ || { echo "error: $@ has a missing symbol or an empty parameter"; rm -f $@; exit 1; }

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: netlist
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

# Sweep the ideal loop's start phase (chooses the benches' phase)
phase-sweep:
	$(PYTHON) -m vismash.stimulus

clean:
	rm -rf build
