# ==============================================================================
# Makefile  Build and check the sram16x16 macro
# ==============================================================================

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
export PDK  := ihp-sg13g2
export PDK_ROOT
PYTHON      ?= python3
CONFIG      := signoff/sram16x16.toml

LEAVES      := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_SPICE  := $(LEAVES:%=build/xschem/%.spice)
STIMULUS    := $(wildcard benches/stimulus/*.inc)

.DELETE_ON_ERROR:

# ------------------------------------------------------------------------------
# Main targets
# ------------------------------------------------------------------------------

.PHONY: all netlists checkerboard check test signoff clean

all: checkerboard

netlists: $(LEAF_SPICE) spice/sram_array.sp spice/array_slice.sp build/layout/sram_array.gds build/sequencer/sequencer.spice build/flow/flow.done $(STIMULUS)

checkerboard: netlists
	signoff sim $(CONFIG) checkerboard --corner typ

check: netlists test layout-rules signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec

# ------------------------------------------------------------------------------
# Leaf cells from xschem
# ------------------------------------------------------------------------------

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	tools/netlist_xschem.sh $< $@

# ------------------------------------------------------------------------------
# Array, typed out by its script
# ------------------------------------------------------------------------------

spice/sram_array.sp: spice/make_array.py build/xschem/bitcell.spice
	$(PYTHON) spice/make_array.py > $@

spice/array_slice.sp: spice/make_array.py
	$(PYTHON) spice/make_array.py --slice > $@

# ------------------------------------------------------------------------------
# Bench stimulus, typed out by its script
# ------------------------------------------------------------------------------

$(STIMULUS) &: benches/make_stimulus.py benches/stimulus_base.py benches/awake_stimulus.py benches/sleep_stimulus.py
	$(PYTHON) benches/make_stimulus.py

# ------------------------------------------------------------------------------
# Sequencer, synthesised to kit cells
# ------------------------------------------------------------------------------

build/sequencer/sequencer.spice: rtl/sequencer.sv rtl/synth.tcl tools/verilog_to_spice.py
	mkdir -p build/sequencer
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl -l build/sequencer/yosys.log
	$(PYTHON) tools/verilog_to_spice.py build/sequencer/sequencer.v > $@

# ------------------------------------------------------------------------------
# Device off-current table, outside CI
# ------------------------------------------------------------------------------

.PHONY: offcurrent
offcurrent:
	mkdir -p build/offcurrent
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/offcurrent/
	cd build/offcurrent && ngspice -b ../../benches/offcurrent.sp > offcurrent.log 2>&1
	grep '^|' build/offcurrent/offcurrent.log

# ------------------------------------------------------------------------------
# Datasheet plots, outside CI (needs matplotlib)
# ------------------------------------------------------------------------------

.PHONY: plots
plots: netlists
	@$(PYTHON) -c 'import matplotlib' 2> /dev/null || { echo 'make plots: the Python module matplotlib is missing'; exit 1; }
	signoff sim $(CONFIG) snm --corner fs --samples 2 --out build/signoff/plots_snm
	signoff sim $(CONFIG) split --corner sf --samples 2 --out build/signoff/plots_split
	SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/plots_split/spice PDK=$(PDK) $(PYTHON) tools/plot_figures.py \
	  --snm $$(ls -d build/signoff/plots_snm/spec/snm/*sample_1) \
	  --split $$(ls -d build/signoff/plots_split/spec/split/*sample_1) --out doc

# ------------------------------------------------------------------------------
# Cycle energy by block, outside CI
# ------------------------------------------------------------------------------

.PHONY: power-breakdown
power-breakdown: netlists
	-signoff sim $(CONFIG) power --corner typ -j 1 --out build/signoff/pwr_power
	$(PYTHON) tools/power_breakdown.py --run build/signoff/pwr_power/spec/power/typ --out build/pwr

# ------------------------------------------------------------------------------
# Operating-point guesses of the benches, outside CI
# ------------------------------------------------------------------------------

# Rerun after a change of any netlist. ngspice stops on a guess whose path runs
# through an instance that is gone, so after a renamed or removed instance the
# files are cut to their two header lines first and the benches start unguided.
# The leakage guesses need only the run folder of that bench, whose six macros
# do not converge together within the time-out unguided, so its failure is let
# pass and each macro is solved alone.
.PHONY: nodesets
nodesets: netlists
	signoff sim $(CONFIG) checkerboard --corner typ -j 1 --out build/signoff/nodeset_awake
	signoff sim $(CONFIG) wake --corner typ -j 1 --out build/signoff/nodeset_asleep
	-signoff sim $(CONFIG) leakage --corner fast -j 1 --out build/signoff/nodeset_leakage
	signoff sim $(CONFIG) split --corner typ --samples 0 -j 1 --out build/signoff/nodeset_split
	$(PYTHON) tools/make_nodeset.py --run build/signoff/nodeset_awake/spec/checkerboard/typ \
	  --work build/nodeset/awake --out benches/nodeset/awake.inc
	$(PYTHON) tools/make_nodeset.py --run build/signoff/nodeset_asleep/spec/wake/typ \
	  --work build/nodeset/asleep --out benches/nodeset/asleep.inc
	$(PYTHON) tools/make_nodeset.py --run $$(ls -d build/signoff/nodeset_leakage/spec/leakage/fast*) \
	  --work build/nodeset/leakage --out benches/nodeset/leakage.inc --parts vdrv clk_in
	$(PYTHON) tools/make_nodeset.py --run build/signoff/nodeset_split/spec/split/typ \
	  --work build/nodeset/split --out benches/nodeset/split.inc --supply vdd_source

# ------------------------------------------------------------------------------
# CPU minutes of the last sign-off runs
# ------------------------------------------------------------------------------

.PHONY: cpu-table
cpu-table:
	$(PYTHON) tools/cpu_table.py build/signoff

# ------------------------------------------------------------------------------
# Array layout and the project's own rule measurement
# ------------------------------------------------------------------------------

build/layout/sram_array.gds: layout/sram_array.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sram_array.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $@

.PHONY: layout-rules
layout-rules: build/layout/sram_array.gds
	$(PYTHON) tools/layout_rules.py $< --cell sram_array

# ------------------------------------------------------------------------------
# Kit cell leakage table, outside CI
# ------------------------------------------------------------------------------

.PHONY: cell-leakage
cell-leakage: $(LEAF_SPICE)
	mkdir -p build/cell_leakage
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cell_leakage/
	cd build/cell_leakage && ngspice -b ../../benches/cell_leakage.sp > cell_leakage.log 2>&1
	grep '^|' build/cell_leakage/cell_leakage.log

# ------------------------------------------------------------------------------
# Layout pictures of the documents, outside CI
# ------------------------------------------------------------------------------

.PHONY: layout-png
layout-png: build/layout/sram_array.gds
	$(PYTHON_EXE) tools/layout_png.py $< --cell sram_array --out doc/array_layout.png --width 640 --height 640
	$(PYTHON_EXE) tools/layout_png.py $< --cell sram_array --out doc/bitcell_layout.png --width 700 --height 600 \
	  --window 0.9 -0.5 7.2 6.9

# ------------------------------------------------------------------------------
# Sequencer flow
# ------------------------------------------------------------------------------

# The stock OpenROAD flow on the synthesised sequencer, about a minute. Its
# bench (flow/run_flow.sh) and the reset test read what it leaves in build/flow.
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

build/flow/flow.done: build/sequencer/sequencer.spice flow/config.mk flow/constraint.sdc flow/no_tree.tcl \
                      flow/keep_cells.tcl flow/pin_timing.tcl flow/run_flow.sh
	bash flow/run_flow.sh build
	touch $@

# ------------------------------------------------------------------------------
# Model parameters and the guesses of its block runs, outside CI
# ------------------------------------------------------------------------------

# Each corner's parameters come from the model bench's own block runs. The
# bench fails until a committed file exists, so the copy is taken from its run
# folder whatever its verdict, and the copy step fails if no file was written.
MODEL_CORNERS := typ slow fast sf fs

.PHONY: model-params model-nodesets
model-params: netlists
	mkdir -p model/params
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/signoff/mdl_$$corner; \
	  cp build/signoff/mdl_$$corner/spec/model/$$corner/$$corner.svh model/params/ || exit 1; \
	done

# Rerun after a change of any netlist, with the files cut to their header lines
# first if an instance was renamed or removed (see the nodesets target).
model-nodesets: netlists
	-signoff sim $(CONFIG) model --corner typ -j 1 --out build/signoff/mdl_guesses
	cd build/signoff/mdl_guesses/spec/model/typ && SIGNOFF_DIR=$$PWD SIGNOFF_CORNER=typ SIGNOFF_VDD=1.2 \
	  SIGNOFF_HEADER=$$PWD/header.spice SIGNOFF_NETLIST=$$PWD/cells.spice \
	  SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/mdl_guesses/spice \
	  $(PYTHON) $(CURDIR)/benches/model/model_bench.py --write-guesses

# ------------------------------------------------------------------------------
# Timing at the pins, outside CI
# ------------------------------------------------------------------------------

# Three command benches of their own configuration at slow and fast, then the
# model's and the flow's figures, worst over both corners.
PIN_TIMING := benches/pin_timing/pin_timing.toml

.PHONY: pin-timing
pin-timing: netlists
	signoff sim $(PIN_TIMING) pin_power pin_inputs pin_phases --corner slow,fast -j 2 --out build/signoff/pin_timing
	$(PYTHON) benches/pin_timing/pin_timing.py --collect build/signoff/pin_timing --table build/pin_timing_table.rst
	$(PYTHON) tools/datasheet_tables.py pins --table build/pin_timing_table.rst --out doc/runs/pin_timing.csv \
	  --source "run pin_timing of benches/pin_timing/pin_timing.py"

# ------------------------------------------------------------------------------
# Datasheet and README tables from the last sign-off run, outside CI
# ------------------------------------------------------------------------------

# RUN names the run in the record, for example RUN="the CI run of commit abc1234".
.PHONY: datasheet
datasheet:
	test -n "$(RUN)"
	$(PYTHON) tools/datasheet_tables.py record --run build/signoff/sram16x16 --config $(CONFIG) \
	  --out doc/runs/sram16x16.csv --source "$(RUN)"
	$(PYTHON) tools/datasheet_tables.py write --config $(CONFIG) --record doc/runs/sram16x16.csv \
	  --pins doc/runs/pin_timing.csv doc/datasheet.rst README.md
