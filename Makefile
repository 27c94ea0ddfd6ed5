SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
# a Python with the klayout module, for the layout picture
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

CELLS := ldo_bias ldo_ota ldo_driver ldo_pass ldo_divider ldo_limiter ldo_levelshift ldo_dvdd_detect ldo_testmux ldo_discharge
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS)) build/netlist/ldo_core.spice
CORE := ldo_ota ldo_driver ldo_pass ldo_limiter

LAYOUTS := ldo_pass ldo_driver ldo_ota ldo_limiter ldo_core

.PHONY: all netlist layout extract layout-png test unit signoff system limit-mismatch release-mismatch flow plots datasheet-figures datasheet-table clean \
	model-foldback model-hiccup model-sweeps

all: netlist layout extract

netlist: $(NETLISTS)

# one xschem run per cell; xschem wants ~/.xschem and an in-memory undo buffer in batch
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) $(CURDIR)/$< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subckt line"; rm -f $@; exit 1; }

layout: $(patsubst %,build/layout/%.gds,$(LAYOUTS))

extract: build/layout/ldo_core_merged.spice

# one Magic run per drawn cell, in build/layout, where the script writes CELL.mag and CELL.gds
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc $(CURDIR)/$< > $*.log 2>&1 < /dev/null || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }

# the drawn core for simulation: Magic's flat extraction with equal parallel fingers merged, so a bench runs
# about six times faster than on one device per finger; mult carries the merged count into the kit's mismatch
build/layout/ldo_core_merged.spice: build/layout/ldo_core.gds layout/extract.tcl
	cd $(@D) && CELL=ldo_core magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc $(CURDIR)/layout/extract.tcl > ldo_core_extract.log 2>&1 < /dev/null || { tail -20 ldo_core_extract.log; exit 1; }
	sed -i -E 's/ M=([0-9]+)$$/ mult=\1 m=\1/' $@
	@grep -q '^.subckt ldo_core ' $@ || { echo "no ldo_core subcircuit in $@"; exit 1; }

# the loop core places the four leaves as built
build/layout/ldo_core.gds: $(patsubst %,build/layout/%.gds,$(CORE))

# the loop core's schematic: its own level and the four leaves it places, in one file for LVS and simulation
build/netlist/ldo_core.spice: spice/ldo_core.spice $(patsubst %,build/netlist/%.spice,$(CORE))
	cat $^ > $@

unit:
	PYTHONDONTWRITEBYTECODE=1 python3 -m unittest discover -s tests -p 'test_*.py'

signoff: netlist layout extract
	signoff run signoff/ldo_core.toml
	signoff run signoff/ldo.toml

# the whole test: unit tests, then sign-off of the drawn core and of the regulator;
# the open items are printed either way
test: netlist layout extract unit
	@status=0; signoff run signoff/ldo_core.toml || status=$$?; \
	signoff run signoff/ldo.toml || status=$$?; \
	echo; echo "open items (signoff/pending):"; grep -v '^#' signoff/pending; \
	exit $$status

# main job at the typical corner: the whole regulator through start-up, load and input steps
system: netlist extract
	signoff sim signoff/ldo.toml system --corner tt

# 30-sample fixed-seed mismatch run of the limit bench at 3.3 V input at the five corners, on the extracted
# core, written sample by sample into doc/limit_mismatch_samples.inc
limit-mismatch: netlist extract
	@mkdir -p build
	@for corner in $(CORNERS); do \
	  signoff sim signoff/ldo.toml limit --corner $$corner --samples 30 --at vdd=3.3 --out build/limit_mismatch_$$corner | tee build/limit_mismatch_$$corner.txt || exit 1; \
	done
	python3 doc/gen/limit_mismatch_record.py build doc/limit_mismatch_samples.inc

# 30-sample fixed-seed mismatch run of the quiescent and release benches at ff_hot on the extracted core,
# written sample by sample with the rows each sample misses into doc/release_mismatch_samples.inc; a sample
# that misses a row is recorded, a run that leaves no figure fails the record
release-mismatch: netlist extract
	@mkdir -p build
	-signoff sim signoff/ldo.toml quiescent overload_release --corner ff_hot --samples 30 -j 8 \
	  --out build/release_mismatch | tee build/release_mismatch.txt
	python3 doc/gen/release_mismatch_record.py build/release_mismatch doc/release_mismatch_samples.inc \
	  signoff/ldo.limits.toml signoff/ldo.toml

# the test controller through the stock OpenROAD flow for sky130hd, slow and fast corners, in build/flow
flow:
	bash flow/run.sh

# records on the real-number model with its typical parameters, too long for CI; each writes its data and
# log under build/model and prints a short summary
build/model/%.vvp: model/ldo_model.sv tb/model_%_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

model-foldback: build/model/foldback.vvp
	set -o pipefail; vvp -n $< +out=build/model/foldback.txt | tee build/model/foldback.log

model-hiccup: build/model/hiccup.vvp
	set -o pipefail; vvp -n $< +out=build/model/hiccup.txt | tee build/model/hiccup.log

model-sweeps: build/model/sweeps.vvp
	set -o pipefail; vvp -n $< +load=build/model/load_regulation.txt +line=build/model/line_regulation.txt \
	  | tee build/model/sweeps.log

# datasheet curves and tables from the last sign-off run (make test); RUN names that run on every plot and
# table row. The plots need matplotlib, which Debian's python3-matplotlib gives the system's Python.
PLOT_PYTHON ?= /usr/bin/python3
RUN ?= $(shell git describe --always --dirty 2>/dev/null)
RUNS := build/signoff/ldo/spec
FIGURES := foldback regulation loopgain noise psrr startup loadstep

plots:
	@test -n "$(RUN)" || { echo "no run name: give RUN=NAME"; exit 1; }
	$(PLOT_PYTHON) doc/gen/plots.py $(RUNS) build/plots --run "$(RUN)"

datasheet-figures: plots
	@mkdir -p doc/figures
	cp $(patsubst %,build/plots/%.png,$(FIGURES)) doc/figures/

datasheet-table:
	@test -n "$(RUN)" || { echo "no run name: give RUN=NAME"; exit 1; }
	python3 doc/gen/datasheet_table.py $(RUNS)/values.csv signoff/ldo.limits.toml signoff/ldo.toml \
	  doc/datasheet_table.inc --run "$(RUN)" --sense-out doc/datasheet_sense.inc

# the picture of the drawn core in doc/, from its GDS
layout-png: build/layout/ldo_core.gds
	$(PYTHON_EXE) doc/gen/layout_png.py $< doc/ldo_core_layout.png

clean:
	rm -rf build
