PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/goucol.toml
LEVEL ?= 0.5

.PHONY: all deps rtl gmid layout layout-png row convergence crossings test-corners mismatch model-linearity logic flow plots tests test check clean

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

# one normal row at LEVEL and a pair of test-mode rows (no offset, then 20 mV), at tt and 27 C, side by side
row: deps rtl layout
	rm -rf build/row
	mkdir -p build/row
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --at level=$(LEVEL) --at temp=27 --out build/row/conversion > build/row/conversion.log 2>&1 & conversion=$$!; \
	$(SIGNOFF) sim $(CONFIG) test_mode --corner tt --at offset_mv=20 --out build/row/test_mode > build/row/test_mode.log 2>&1 & test_mode=$$!; \
	wait $$conversion; status=$$?; wait $$test_mode; status=$$((status | $$?)); \
	cat build/row/conversion.log build/row/test_mode.log; \
	$(PYTHON) -m goucol.row build/row && exit $$status

# every whole-column deck at its committed step and at 1 ns, recorded in doc/convergence.md
convergence: deps rtl layout
	$(PYTHON) tools/convergence.py --out build/convergence --report doc/convergence.md

# each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.md
crossings: deps rtl layout
	$(PYTHON) tools/crossings.py --out build/crossings --report doc/crossings.md

# the test mode's residue and offset rejection at every crossing of supply and temperature with
# each transistor corner, recorded in doc/test_mode_corners.md
test-corners: deps rtl layout
	$(PYTHON) tools/test_corners.py --out build/test-corners --report doc/test_mode_corners.md

# the test signature over 30 mismatch samples at tt, recorded in doc/mismatch.md
mismatch: deps rtl layout
	$(PYTHON) tools/mismatch.py --samples 30 --out build/mismatch/runs --report doc/mismatch.md

# the model's transfer, DNL and INL over every code at tt, recorded in doc/model_linearity.md
# The record run leaves out the transistor row, so signoff sim reports the agreement row
# unmeasured and exits 1; the report step fails on its own unless the bench wrote the transfer.
model-linearity: deps rtl layout
	rm -rf build/model-linearity
	-$(SIGNOFF) sim $(CONFIG) model --corner tt --at record=1 --out build/model-linearity
	$(PYTHON) -m goucol.model_bench report build/model-linearity doc/model_linearity.md build/model-linearity/linearity.csv

# the sequencer's testbench around the model and its reset test, in Icarus
logic:
	sh benches/logic/run.sh

# the sequencer through the kit's OpenROAD flow, timed at the slow and fast corners
flow:
	sh flow/run.sh

# the datasheet's plots in doc/plots/, from the records of the runs
plots: deps rtl layout-png model-linearity
	rm -rf build/plots
	$(SIGNOFF) sim $(CONFIG) ota --out build/plots/ota
	$(SIGNOFF) sim $(CONFIG) noise --out build/plots/noise
	$(PYTHON) tools/plots.py --ota build/plots/ota --noise build/plots/noise --mismatch doc/mismatch.md \
		--linearity build/model-linearity/linearity.csv --out doc/plots

tests: deps
	$(PYTHON) -m pytest -q tests

check: tests rtl layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	status=0; \
	$(SIGNOFF) run signoff/integrator_core.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

test: check

clean:
	rm -rf build
