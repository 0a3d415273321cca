PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/goucol.toml
LEVEL ?= 0.5

.PHONY: all deps rtl gmid layout layout-png row tests test check clean

all: rtl

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

layout: build/deps.stamp
	$(PYTHON) layout/integrator_core.py build/layout/integrator_core.gds

# KLayout runs the same script to draw the picture
layout-png: layout
	klayout -zz -r layout/integrator_core.py -rd gds=build/layout/integrator_core.gds -rd png=build/layout/integrator_core.png
	cp build/layout/integrator_core.png doc/integrator_core.png

gmid: deps
	$(PYTHON) tools/gmid.py build

# one normal row at LEVEL, then one test-mode row, at tt and 27 C
row: deps rtl
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --at level=$(LEVEL) --at temp=27 --out build/row/conversion
	$(SIGNOFF) sim $(CONFIG) test_mode --corner tt --at offset_mv=0 --out build/row/test_mode

tests: deps
	$(PYTHON) -m pytest -q tests

check: tests rtl
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

test: check

clean:
	rm -rf build
