# LECTRO build, tests and benches
IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG ?= signoff/lectro.toml
CORNER ?= tt

.PHONY: all rtl circuits netlists test osc signoff bench-%

all: rtl circuits netlists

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

test: rtl
	$(PYTHON) -m pytest -q tests

# main job: the whole oscillator at the typical corner, both ranges
osc: rtl netlists
	signoff sim $(CONFIG) osc --corner tt

# one bench at one corner, e.g. make bench-trim CORNER=slow
bench-%: rtl netlists
	signoff sim $(CONFIG) $* --corner $(CORNER)

signoff: rtl netlists
	signoff run $(CONFIG)
