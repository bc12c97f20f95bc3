# LECTRO build, tests and benches
IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG ?= signoff/lectro.toml
CORNER ?= tt

MAGIC ?= magic
PDK_ROOT ?= /opt/pdk

.PHONY: all rtl logic circuits layout layout-comparator extraction picture plots test osc signoff crossed bench-% flow flow-picture

all: rtl circuits layout extraction

rtl: build/lectro_ctrl.vvp

build/lectro_ctrl.vvp: rtl/lectro_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# the logic's testbench and reset test in Icarus
logic:
	$(PYTHON) -m lectro.logic

# the timing network and its drivers are generated; the committed netlists must match their generator
circuits:
	$(PYTHON) circuits/timing_units.py
	git diff --exit-code -- circuits/lectro_timing.spice circuits/lectro_drivers.spice

# the drawn cells
layout: build/layout/lectro_timing.gds layout-comparator

build/layout/lectro_timing.gds: layout/lectro_timing.py circuits/lectro_timing.spice
	$(PYTHON) layout/lectro_timing.py build/layout

# Magic's extraction, capacitance only, then R2's body capacitance; signoff/lectro_timing.toml
# names the second file, which does not exist while the first is written
extraction: build/extracted/lectro_timing_body.spice

build/extracted/lectro_timing.spice: build/layout/lectro_timing.gds signoff/lectro_timing.toml
	signoff extract -D body= signoff/lectro_timing.toml lectro_timing

build/extracted/lectro_timing_body.spice: build/extracted/lectro_timing.spice circuits/body_capacitance.py
	$(PYTHON) circuits/body_capacitance.py $< $@

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/lectro_timing.gds doc/lectro_timing.png
	$(PYTHON_EXE) layout/picture.py build/layout/lectro_comparator.gds doc/lectro_comparator_layout.png

# the datasheet's plots from a whole sign-off run, e.g. make plots RUN=build/signoff/lectro/spec;
# matplotlib is installed on first use
RUN ?= build/signoff/lectro/spec
plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	  PIP_ROOT_USER_ACTION=ignore PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) -m lectro.plots $(RUN) doc

# the comparator's script takes a second, so it always runs
layout-comparator:
	mkdir -p build/layout
	rm -f build/layout/lectro_comparator.gds
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lectro_comparator.tcl < /dev/null > build/layout/lectro_comparator.log 2>&1
	test -s build/layout/lectro_comparator.gds

# pytest and NumPy (for the period model) are installed on first use, so that a fresh machine
# needs nothing else
test: rtl
	@$(PYTHON) -c "import pytest" 2>/dev/null || \
	  PIP_ROOT_USER_ACTION=ignore PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install -q pytest
	@$(PYTHON) -c "import numpy" 2>/dev/null || \
	  PIP_ROOT_USER_ACTION=ignore PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install -q numpy
	$(PYTHON) -m pytest -q tests

# main job: the whole oscillator at the typical corner, both ranges
osc: rtl layout extraction
	signoff sim $(CONFIG) osc --corner tt

# one bench at one corner, e.g. make bench-trim CORNER=slow
bench-%: rtl layout extraction
	signoff sim $(CONFIG) $* --corner $(CORNER)

signoff: rtl layout extraction
	signoff run $(CONFIG)

# the control logic through ORFS on sky130hd, afresh each time
FLOW_GDS = build/flow/results/sky130hd/lectro_ctrl/base/6_final.gds

flow:
	flow/run.sh build/flow

$(FLOW_GDS): rtl/lectro_ctrl.sv flow/config.mk flow/lectro_ctrl.sdc
	flow/run.sh build/flow

flow-picture: $(FLOW_GDS)
	$(PYTHON_EXE) layout/picture.py $< doc/lectro_ctrl_layout.png

# each block's shortest bench at the crossed corners of benches/design.toml, outside CI, without
# mismatch samples; run with make -j N crossed, the results are written up in doc/crossed_corners.md
CROSSED_CORNERS = ss_cold_low_rc ff_hot_low_vdd ff_cold_high_rc ss_hot_high_rc sf_cold_low_vdd fs_cold_low_vdd
CROSSED_BENCHES = comparator offset bias switch latch sense startup
CROSSED_LOGS = $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),build/crossed/$(bench)-$(corner).log))

crossed: $(CROSSED_LOGS)
	@grep -H -E "missed|failed|exit code" $(CROSSED_LOGS) || echo "crossed corners: every row met"

build/crossed/%.log: rtl layout extraction
	@mkdir -p build/crossed
	signoff sim benches/design.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) --samples 0 \
	  --out build/crossed/$* > $@ 2>&1 || echo "exit code $$? of signoff sim" >> $@
