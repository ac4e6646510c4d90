# leeharv build and checks
PYTHON ?= python3
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG = signoff/leeharv.toml

.PHONY: all setup rtl harvest check tests signoff clean crossings

all: rtl

setup:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

# sequencer: Icarus image for d_cosim and the kit-cell netlist for the transistor benches
rtl: build/rtl/lh_seq.vvp build/rtl/lh_seq.spice

build/rtl/lh_seq.vvp: rtl/lh_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/lh_seq.json: rtl/lh_seq.sv scripts/synth_seq.tcl
	@mkdir -p build/rtl
	OUT=build/rtl yosys -q -l build/rtl/synth.log -c scripts/synth_seq.tcl

build/rtl/lh_seq.spice: build/rtl/lh_seq.json scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py $< $(KIT_CELLS) $@

# the main job: one harvest at the typical corner, with its figures
harvest: setup rtl layout
	signoff sim $(CONFIG) harvest_1v2 --corner tt

# what CI runs
check: tests signoff

tests: setup rtl
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each run whole; the locked limits are included, not run
signoff: setup rtl layout
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; signoff run $$config; done
	@echo "CPU of each bench:"
	@$(PYTHON) scripts/cpu_table.py build/signoff/*
	@echo "Open rows (signoff/pending):"
	@cat signoff/pending

# the crossings of the specification's ranges, run once outside CI
CROSSINGS_OUT ?= build/crossings
crossings: setup rtl
	@mkdir -p $(CROSSINGS_OUT)
	crossings/run.sh $(CROSSINGS_OUT)

clean:
	rm -rf build

# lh_dcmp drawn: the layout, its DRC and LVS, its extraction and its picture
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: layout layout-check layout-extract layout-image

layout: build/layout/lh_dcmp.gds

build/layout/lh_dcmp.gds: layout/lh_dcmp.tcl spice/lh_dcmp.spice
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lh_dcmp.tcl </dev/null
	test -s $@

layout-check: layout
	signoff run signoff/lh_dcmp.toml --only drc,lvs

layout-extract: layout
	signoff extract signoff/lh_dcmp.toml lh_dcmp

layout-image: layout
	$(KLAYOUT_PYTHON) layout/image.py build/layout/lh_dcmp.gds doc/lh_dcmp.png $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# restart and interlock sweeps of the design review, run once outside CI (doc/sweeps.md)
SWEEPS_OUT ?= build/sweeps
.PHONY: sweeps restart-sweep interlock-sweep sweep-trims
sweeps: setup rtl
	sweeps/run.sh $(SWEEPS_OUT) restart interlock

restart-sweep: setup rtl
	sweeps/run.sh $(SWEEPS_OUT) restart

interlock-sweep: setup rtl
	sweeps/run.sh $(SWEEPS_OUT) interlock

sweep-trims: setup rtl
	sweeps/run.sh $(SWEEPS_OUT) trim
