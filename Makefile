PYTHON ?= python3
CONFIG := signoff/numpixcolumn.toml

.PHONY: all tables rtl layout layout-plot demo check test pytest droop-gmin open-line crossed flow model-records datasheet-plots temperature-curves coded-curves span-curves clean

all: tables rtl layout

# Python packages, installed once
build/python.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

tables: build/python.stamp
	$(PYTHON) -m sizing.gmid build

rtl: build/rtl/pixel_sequencer.vvp

build/rtl/pixel_sequencer.vvp: rtl/pixel_sequencer.sv rtl/pixel_sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s pixel_sequencer_cosim $^

layout: build/gds/pixel_array.gds build/gds/pixel_tile.gds

build/gds/pixel_array.gds: layout/pixel_array.py | build/python.stamp
	$(PYTHON) layout/pixel_array.py $@

build/gds/pixel_tile.gds: layout/pixel_tile.py layout/pixel_array.py | build/python.stamp
	$(PYTHON) layout/pixel_tile.py $@

# Pixel and column drawing for the docs
layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/pixel_array.gds doc/pixel_array.png

# Whole column at tt, with a plot of its main waveforms. The column bench simulates the
# extracted array, so the layout is built first.
demo: rtl layout build/python.stamp
	signoff sim $(CONFIG) column --corner tt
	$(PYTHON) -m plots.column build/signoff/numpixcolumn.sim.column/spec/column/tt/column_waves doc/column_tt.png

pytest: tables build/python.stamp
	$(PYTHON) -m pytest -q tests

check: all
	signoff run $(CONFIG)
	signoff run signoff/pixel_array.toml
	signoff run signoff/pixel_tile.toml

test: build/python.stamp pytest check
	@echo "Pending list (signoff/pending):"
	@cat signoff/pending

# Recorded run: the droop figure with gmin ten times lower than the benches use
droop-gmin: all
	signoff sim $(CONFIG) droop_gmin --corner tt --at temp=70

# Open-line levels of the mismatch bench, from nominal runs. Name other corners, and the
# configuration that holds them, to add them to the table.
OPEN_CONFIG ?= $(CONFIG)
OPEN_CORNERS ?= tt ss_cold ff_hot fs_cold sf_hot
open-line: build/python.stamp
	$(PYTHON) -m benches.open_line --config $(OPEN_CONFIG) $(OPEN_CORNERS)

# Crossed corners, outside CI: every figure and log in build/crossed/
CROSSED_JOBS ?= 3
crossed: all
	$(PYTHON) -m sweeps.crossed --jobs $(CROSSED_JOBS)

# Sequencer through the stock OpenROAD flow, with its work folders in build/flow
flow:
	$(PYTHON) -m flow.run --work build/flow

# Per-code records of the pixel model at the five corners, outside CI, and their table in doc/
RECORD_CORNERS ?= tt ss_cold ff_hot fs_cold sf_hot
RECORD_JOBS ?= 3
model-records: all
	printf '%s\n' $(RECORD_CORNERS) | xargs -P $(RECORD_JOBS) -I{} signoff sim $(CONFIG) model_records --corner {} -j 1 --out build/model/{}
	$(PYTHON) -m plots.datasheet records build/model doc/model_records.md

# Runs behind the datasheet's curves, and the curves
datasheet-plots: all
	signoff sim $(CONFIG) settle --corner tt -j 1 --out build/datasheet/settle
	signoff sim $(CONFIG) droop --corner tt --at temp=70 -j 1 --out build/datasheet/droop
	signoff sim $(CONFIG) mismatch --corner tt -j 2 --out build/datasheet/mismatch
	signoff sim $(CONFIG) model --corner tt --samples 30 -j 3 --out build/datasheet/budget
	$(PYTHON) -m plots.datasheet curves build/model build/datasheet doc

# Mid-gray against temperature at the five corners, with the generator and with VINT held, outside CI
TEMPERATURE_JOBS ?= 3
temperature-curves: all
	printf '%s\n' $(RECORD_CORNERS) | xargs -P $(TEMPERATURE_JOBS) -I{} signoff sim $(CONFIG) tempco_curve --corner {} -j 1 --out build/temperature/{}
	$(PYTHON) -m plots.datasheet temperature build/temperature doc/midgray_temperature.png

# Current against CODE through the gamma string at the five corners, each trimmed there, outside CI
coded-curves: all
	printf '%s\n' $(RECORD_CORNERS) | xargs -P $(TEMPERATURE_JOBS) -I{} signoff sim $(CONFIG) codes_coded_curve --corner {} -j 1 --out build/coded/{}
	$(PYTHON) -m plots.datasheet coded build/coded doc/current_vs_code_coded.png

# Codes 1, 5 and 16 through CODE against temperature at the five corners, outside CI
span-curves: all
	printf '%s\n' $(RECORD_CORNERS) | xargs -P $(TEMPERATURE_JOBS) -I{} signoff sim $(CONFIG) span_curve --corner {} -j 1 --out build/span/{}
	$(PYTHON) -m plots.datasheet span build/span doc/span_temperature.png

clean:
	rm -rf build
