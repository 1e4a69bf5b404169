# vismash build and test

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python
XSCHEM_RC := design/xschemrc
SCHEMATICS := $(wildcard design/*.sch)
NETLISTS := $(patsubst design/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup netlist unit signoff test phase-sweep crossed clean run-adc recomb recomb-vectors flow model-sweeps

# Convert at the typical corner and plot the spectrum
all: setup netlist layout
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

# Run the configurations side by side, so that the drawn block's checks never wait for the whole-circuit
# runs; the converter streams its output and the others print theirs when they end. The converter takes
# all eight cores, because its five whole runs leave the block benches too few of six, and int1's two runs end
# within minutes.
CORES_adc := 8
RUNS := $(patsubst signoff/%.toml,run-%,$(CONFIGS))

signoff: netlist layout
	@$(MAKE) --no-print-directory -k -j $(words $(RUNS)) $(RUNS)

run-adc:
	signoff run signoff/adc.toml -j $(CORES_adc)

run-%:
	@mkdir -p build
	@echo "signoff run signoff/$*.toml (output in build/signoff_$*.log until it ends)"
	@status=0; signoff run signoff/$*.toml -j 2 > build/signoff_$*.log 2>&1 || status=$$?; \
	  cat build/signoff_$*.log; exit $$status

test: unit signoff

# Run each block's shortest benches once at the crossed corners, outside CI
CROSSED_CORNERS := ff_hot_low,ss_cold_high,tt_wcs,tt_bcs,tt_hot_low
CROSSED_BENCHES := bias_start refs_load bootsw_tb clkgen_tb int1_loop int2_loop int1_step comp_offset flash_tb

crossed: netlist layout
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 -j 6 \
	  --out build/crossed

# Recombination logic: regenerate the vectors from the Python model, run the Icarus benches, run the flow
recomb-vectors:
	python3 -m vismash.recomb_vectors

recomb:
	bash benches/recomb/run.sh

flow:
	bash flow/run.sh

# Long model records at one corner (MODEL_CORNER, default tt): measure the block parameters with the model
# bench, then sweep level, frequency and overload recovery; results in build/model_sweeps/
MODEL_CORNER ?= tt
MODEL_RUN := build/signoff/model.$(MODEL_CORNER)
MODEL_PARAMS := $(MODEL_RUN)/spec/model/$(MODEL_CORNER)/model_params.json

model-sweeps: setup netlist layout
	@mkdir -p build/model_sweeps
	signoff sim signoff/adc.toml model --corner $(MODEL_CORNER) --samples 0 --out $(MODEL_RUN) || test -s $(MODEL_PARAMS)
	@for sweep in level frequency recovery; do \
	  $(PYTHON) -m vismash.model_sweeps $$sweep --params $(MODEL_PARAMS) \
	    --plot build/model_sweeps/$${sweep}_$(MODEL_CORNER).png | tee build/model_sweeps/$${sweep}_$(MODEL_CORNER).txt \
	    || exit 1; \
	done

# Sweep the ideal loop's start phase (chooses the benches' phase)
phase-sweep: setup
	$(PYTHON) -m vismash.stimulus

clean:
	rm -rf build

# First integrator layout: draw, extract, merge the fingers
INT1_DIR := build/int1
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout: $(INT1_DIR)/int1_merged.spice

$(INT1_DIR)/int1.gds: layout/int1.tcl
	@mkdir -p $(INT1_DIR)
	@echo "magic layout/int1.tcl"
	@magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/int1.tcl > $(INT1_DIR)/magic.log 2>&1 \
	  || { tail -20 $(INT1_DIR)/magic.log; exit 1; }
	@grep "^int1:" $(INT1_DIR)/magic.log
	@test -s $@

# LVS schematic: int1 with ota1 and bootsw, without bootsw's wire load (the extraction has the real one)
$(INT1_DIR)/int1_schematic.spice: spice/int1.spice build/xschem/ota1.spice build/xschem/bootsw.spice
	@mkdir -p $(INT1_DIR)
	@echo "* int1 with its subcircuits, wire loads left out (written by make layout)" > $@
	@cat $^ | grep -iv cparasitic >> $@

# signoff reads the bench fixtures' netlists that signoff/int1.toml includes
build/extracted/int1.spice: $(INT1_DIR)/int1.gds $(INT1_DIR)/int1_schematic.spice signoff/int1.toml $(NETLISTS)
	signoff extract -D merged= signoff/int1.toml int1

$(INT1_DIR)/int1_merged.spice: build/extracted/int1.spice vismash/merge_fingers.py
	python3 -m vismash.merge_fingers $< $@
