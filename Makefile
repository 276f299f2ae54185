PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
CORNER ?= tt_25C_1v80
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

.PHONY: all setup rtl model logic gds flow plots pulse spectrum corners overload pulse-plot datasheet test signoff pytest clean

all: pulse

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build
	touch $@

rtl: build/rtl/sequencer.vvp build/rtl/sequencer_cells.spice

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# behavioural model
model: build/model/shaper.osdi

build/model/shaper.osdi: model/shaper.va
	mkdir -p build/model
	openvaf $< -o $@

# the sequencer's self-checking bench and reset test
logic:
	signoff sim signoff/shaper.toml logic

# sequencer as kit cells at transistor level, for the power testbench
build/rtl/sequencer.json: rtl/sequencer.sv synth/sequencer.tcl
	mkdir -p build/rtl
	LIBERTY=$(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib OUT=$@ yosys -q -l build/rtl/synth.log -c synth/sequencer.tcl

build/rtl/sequencer_cells.spice: build/rtl/sequencer.json synth/spice.py
	$(PYTHON) -m synth.spice $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice --name sequencer_cells -o $@

# drawn core, and its picture for the readme
gds: build/gds/shaper_core.gds

build/gds/shaper_core.gds: $(wildcard layout/*.py)
	mkdir -p build/gds
	$(PYTHON_EXE) layout/shaper_core.py $@

# sequencer through the OpenROAD flow, routed and timed
FLOW_GDS := build/flow/results/sky130hd/sequencer/base/6_final.gds

flow:
	flow/run.sh build/flow

$(FLOW_GDS): rtl/sequencer.sv flow/config.mk flow/constraint.sdc flow/figures.tcl flow/run.sh
	flow/run.sh build/flow

plots: doc/layout_shaper_core.png doc/layout_sequencer.png

doc/layout_shaper_core.png: build/gds/shaper_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

doc/layout_sequencer.png: $(FLOW_GDS) layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@ 500

# full-scale pulse at one corner, with its plot in build/
pulse: setup rtl model gds
	signoff sim signoff/shaper.toml pulse --corner $(CORNER)
	PYTHONPATH=. $(PYTHON) benches/plot_pulse.py build/signoff/shaper.sim.pulse/spec/pulse/$(CORNER) build/pulse_$(CORNER).png

# the readme's pulse plot, from a pulse run at typical
pulse-plot: setup rtl model gds
	signoff sim signoff/shaper.toml pulse --corner tt_25C_1v80
	PYTHONPATH=. $(PYTHON) benches/plot_pulse.py build/signoff/shaper.sim.pulse/spec/pulse/tt_25C_1v80 doc/pulse_tt_25C_1v80.png

# pulse-height spectra through the model with the card that the model bench fits, recorded in doc/spectrum.md
MODEL_CARD := build/signoff/shaper.sim.model/spec/model/$(CORNER)/model_card.spice

spectrum: setup rtl model gds
	rm -f $(MODEL_CARD)
	signoff sim signoff/shaper.toml model --corner $(CORNER); \
	PYTHONPATH=. $(PYTHON) benches/spectrum.py --card $(MODEL_CARD) --corner $(CORNER) --bench-status $$?

# every testbench at every corner, recorded in doc/corners.md
corners: setup rtl model gds
	PYTHONPATH=. $(PYTHON) benches/record_corners.py

# overload recovery at every corner, recorded in doc/overload.md
overload: setup rtl model gds
	PYTHONPATH=. $(PYTHON) benches/record_overload.py

# datasheet and its curves from the last sign-off's records in build/signoff
datasheet: setup
	PYTHONPATH=. $(PYTHON) benches/datasheet_plots.py
	PYTHONPATH=. $(PYTHON) benches/datasheet.py

test: signoff pytest

signoff: setup rtl model gds
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pytest: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
