# LECTRO build, tests and benches
IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG ?= signoff/lectro.toml
CORNER ?= tt

.PHONY: all rtl circuits test osc signoff bench-%

all: rtl circuits

rtl: build/lectro_ctrl.vvp

build/lectro_ctrl.vvp: rtl/lectro_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# the timing network is generated; the committed netlist must match its generator
circuits:
	$(PYTHON) circuits/timing_units.py
	git diff --exit-code -- circuits/lectro_timing.spice

# pytest is installed on first use, so that a fresh machine needs nothing else
test: rtl
	@$(PYTHON) -c "import pytest" 2>/dev/null || \
	  PIP_ROOT_USER_ACTION=ignore PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests

# main job: the whole oscillator at the typical corner, both ranges
osc: rtl
	signoff sim $(CONFIG) osc --corner tt

# one bench at one corner, e.g. make bench-trim CORNER=slow
bench-%: rtl
	signoff sim $(CONFIG) $* --corner $(CORNER)

signoff: rtl
	signoff run $(CONFIG)
