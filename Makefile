PYTHON ?= python3
CONFIG := signoff/numpixcolumn.toml

.PHONY: all tables rtl demo check test pytest droop-gmin crossed clean

all: tables rtl

tables:
	$(PYTHON) -m model.gmid build

rtl: build/rtl/pixel_sequencer.vvp

build/rtl/pixel_sequencer.vvp: rtl/pixel_sequencer.sv rtl/pixel_sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s pixel_sequencer_cosim $^

# Whole column at tt, with a plot of its main waveforms
demo: rtl
	signoff sim $(CONFIG) column --corner tt
	$(PYTHON) -m model.plot_column build/signoff/numpixcolumn.sim.column/spec/column/tt/column_waves doc/column_tt.png

pytest: tables
	$(PYTHON) -m pytest -q tests

check: all
	signoff run $(CONFIG)

test: pytest check
	@echo "Pending list (signoff/pending):"
	@cat signoff/pending

# Recorded run: the droop figure with gmin ten times lower than the benches use
droop-gmin: all
	signoff sim $(CONFIG) droop_gmin --corner tt --at temp=70

# Crossed corners, outside CI: every figure and log in build/crossed/
CROSSED_JOBS ?= 3
crossed:
	$(PYTHON) -m model.crossed --jobs $(CROSSED_JOBS)

clean:
	rm -rf build
