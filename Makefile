PYTHON ?= python3
CONFIG := signoff/numpixcolumn.toml

.PHONY: all tables rtl layout layout-plot demo check test pytest droop-gmin clean

all: tables rtl layout

tables:
	$(PYTHON) -m model.gmid build

rtl: build/rtl/pixel_sequencer.vvp

build/rtl/pixel_sequencer.vvp: rtl/pixel_sequencer.sv rtl/pixel_sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s pixel_sequencer_cosim $^

layout: build/gds/pixel_array.gds

build/gds/pixel_array.gds: layout/pixel_array.py
	$(PYTHON) layout/pixel_array.py $@

# Pixel and column drawing for the docs
layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/pixel_array.gds doc/pixel_array.png

# Whole column at tt, with a plot of its main waveforms
demo: rtl
	signoff sim $(CONFIG) column --corner tt
	$(PYTHON) -m model.plot_column build/signoff/numpixcolumn.sim.column/spec/column/tt/column_waves doc/column_tt.png

pytest: tables
	$(PYTHON) -m pytest -q tests

check: all
	signoff run $(CONFIG)
	signoff run signoff/pixel_array.toml

test: pytest check
	@echo "Pending list (signoff/pending):"
	@cat signoff/pending

# Recorded run: the droop figure with gmin ten times lower than the benches use
droop-gmin: all
	signoff sim $(CONFIG) droop_gmin --corner tt --at temp=70

clean:
	rm -rf build
