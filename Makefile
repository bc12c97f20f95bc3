# LECTRO build, tests and benches
IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG ?= signoff/lectro.toml
CORNER ?= tt

MAGIC ?= magic
PDK_ROOT ?= /opt/pdk

.PHONY: all rtl circuits layout test osc signoff bench-%

all: rtl circuits layout

rtl: build/lectro_ctrl.vvp

build/lectro_ctrl.vvp: rtl/lectro_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# the timing network is generated; the committed netlist must match its generator
circuits:
	$(PYTHON) circuits/timing_units.py
	git diff --exit-code -- circuits/lectro_timing.spice

# drawn comparator; the script takes a second, so it always runs
layout:
	mkdir -p build/layout
	rm -f build/layout/lectro_comparator.gds
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lectro_comparator.tcl < /dev/null > build/layout/lectro_comparator.log 2>&1
	test -s build/layout/lectro_comparator.gds

test: rtl
	$(PYTHON) -m pytest -q tests

# main job: the whole oscillator at the typical corner, both ranges
osc: rtl
	signoff sim $(CONFIG) osc --corner tt

# one bench at one corner, e.g. make bench-trim CORNER=slow
bench-%: rtl
	signoff sim $(CONFIG) $* --corner $(CORNER)

signoff: rtl
	signoff run $(CONFIG)
