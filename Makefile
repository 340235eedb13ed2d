SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
SIGNOFF ?= signoff

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlists/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists venv lane channel test pytest review signoff plots clean

all: netlists

# python tools for benches and tests
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# leaf schematics to SPICE, with wire loads
netlists: $(NETLISTS)
build/netlists/%.spice: cells/%.sch scripts/netlist.py xschemrc
	$(PYTHON) scripts/netlist.py $< $@

# the whole lane at the typical corner
lane: netlists venv
	$(SIGNOFF) sim signoff/lane.toml lane --corner tt

channel: venv
	$(SIGNOFF) sim signoff/lane.toml channel --corner tt

# measurement code and netlist tests
pytest: venv netlists
	$(VPY) -m pytest -q tests

# design review benches at tt; signoff run covers them at every corner
review: netlists venv
	$(SIGNOFF) sim signoff/lane.toml mux --corner tt
	$(SIGNOFF) sim signoff/lane.toml slicer_cal --corner tt
	$(SIGNOFF) sim signoff/lane.toml rxclk --corner tt
	$(SIGNOFF) sim signoff/lane.toml driver --corner tt

# every configuration in signoff/, whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: netlists venv
	$(SIGNOFF) lock
	for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

test: pytest signoff

plots: venv
	$(VPY) scripts/plot_channel.py doc/img/channel_loss.png
	$(VPY) scripts/plot_eye.py build/signoff/lane/spec/lane/tt doc/img/eye_tt.png

clean:
	rm -rf build

# controller logic in Icarus: reset test and unit benches
RTL := $(wildcard rtl/*.sv)

.PHONY: logic-reset logic-units
build/logic/%.vvp: tests/logic/%_tb.sv $(RTL)
	mkdir -p build/logic
	iverilog -g2012 -o $@ -s $*_tb $< $(RTL)

logic-reset: build/logic/reset.vvp
	$(PYTHON) scripts/logic_reset.py build/logic

logic-units: venv
	$(VPY) -m pytest -q tests/test_logic_units.py
