# LECTRO build, tests and benches
IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG ?= signoff/lectro.toml
CORNER ?= tt

.PHONY: all rtl circuits netlists layout extraction picture test osc signoff bench-%

all: rtl circuits netlists layout extraction

rtl: build/lectro_ctrl.vvp

build/lectro_ctrl.vvp: rtl/lectro_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# the timing network and its drivers are generated; the committed netlists must match their generator
circuits:
	$(PYTHON) circuits/timing_units.py
	git diff --exit-code -- circuits/lectro_timing.spice circuits/lectro_drivers.spice

# what is simulated of the timing network carries R2's body capacitance
netlists: build/netlist/lectro_timing.spice

build/netlist/lectro_timing.spice: circuits/lectro_timing.spice circuits/body_capacitance.py
	$(PYTHON) circuits/body_capacitance.py $< $@

# the timing cell, drawn by Magic's device generators from its schematic
layout: build/layout/lectro_timing.gds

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

test: rtl
	$(PYTHON) -m pytest -q tests

# main job: the whole oscillator at the typical corner, both ranges
osc: rtl extraction
	signoff sim $(CONFIG) osc --corner tt

# one bench at one corner, e.g. make bench-trim CORNER=slow
bench-%: rtl extraction
	signoff sim $(CONFIG) $* --corner $(CORNER)

signoff: rtl extraction
	signoff run $(CONFIG)
