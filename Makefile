PYTHON ?= python3
CORNER ?= tt_25C_1v80
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl pulse corners test signoff pytest clean

all: pulse

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build
	touch $@

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# full-scale pulse at one corner, with its plot
pulse: setup rtl
	signoff sim signoff/shaper.toml pulse --corner $(CORNER)
	PYTHONPATH=. $(PYTHON) benches/plot_pulse.py build/signoff/shaper.sim.pulse/spec/pulse/$(CORNER) doc/pulse_$(CORNER).png

# every testbench at every corner, rows limited to fewer corners included
corners: setup rtl
	signoff sim signoff/shaper.toml pulse inl psrr noise wakeup power stability startup --samples 0 \
		--corner tt_25C_1v80,ss_0C_1v70,ff_70C_1v90 --out build/corners

test: signoff pytest

signoff: setup rtl
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pytest: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
