# vismash build and test

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python
XSCHEM_RC := design/xschemrc
SCHEMATICS := $(wildcard design/*.sch)
NETLISTS := $(patsubst design/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup netlist unit signoff test phase-sweep crossed clean

# Convert at the typical corner and plot the spectrum
all: setup netlist
	scripts/convert_tt.sh

# Python packages of the post-processing, in a virtual environment beside the system's
setup: $(VENV)/.ready

$(VENV)/.ready:
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet numpy matplotlib
	touch $@

STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

netlist: $(NETLISTS) build/phase_load.spice

# Sum the converter's gate load on each clock phase, for the block benches
build/phase_load.spice: $(NETLISTS) $(wildcard spice/*.spice) vismash/phaseload.py
	python3 -m vismash.phaseload --output $@ $(NETLISTS) $(wildcard spice/*.spice) $(STDCELLS)

# Netlist each leaf as a subcircuit; one xschem at a time, with undo in memory, because
# many runs started in the same second can exit 1 without a netlist.
build/xschem/%.spice: design/%.sch $(wildcard design/sym/*.sym) $(XSCHEM_RC)
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@cd design && xschem --rcfile xschemrc -n -s -q -x -o ../build/xschem \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $*.sch >/dev/null
	@test -s $@ || { echo "error: xschem wrote no netlist for $*"; exit 1; }
	@! grep -n "IS MISSING\| as= \| ad= \| ps= \| pd= \|=$$" $@ || { echo "error: $@ has a missing symbol or an empty parameter"; rm -f $@; exit 1; }

unit: setup
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: netlist
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

# Run each block's shortest benches once at the crossed corners, outside CI
CROSSED_CORNERS := ff_hot_low,ss_cold_high,tt_wcs,tt_bcs,tt_hot_low
CROSSED_BENCHES := bias_start refs_load bootsw_tb clkgen_tb int1_loop int2_loop int1_step comp_offset

crossed: netlist
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 -j 6 \
	  --out build/crossed

# Sweep the ideal loop's start phase (chooses the benches' phase)
phase-sweep: setup
	$(PYTHON) -m vismash.stimulus

clean:
	rm -rf build
