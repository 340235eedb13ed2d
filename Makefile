SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
SIGNOFF ?= signoff

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlists/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists venv lane_model lane channel test pytest review signoff plots crossed clean

all: netlists lane_model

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

# lane model: library, command line and unit test driver
MODEL_SOURCES := model/params.cpp model/channel.cpp model/lane_model.cpp
MODEL_HEADERS := model/lane_model.h model/channel.h
MODEL_OBJECTS := $(patsubst model/%.cpp,build/model/%.o,$(MODEL_SOURCES))
MODEL_CXX ?= g++
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra

lane_model: build/model/liblane_model.a build/model/lugvane_model build/model/model_test

build/model/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c $< -o $@

build/model/liblane_model.a: $(MODEL_OBJECTS)
	rm -f $@
	ar rcs $@ $^

build/model/lugvane_model: model/lugvane_model.cpp build/model/liblane_model.a $(MODEL_HEADERS)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $< build/model/liblane_model.a -o $@

build/model/model_test: tests/model_test.cpp build/model/liblane_model.a $(MODEL_HEADERS)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel $< build/model/liblane_model.a -o $@

# the whole lane at the typical corner
lane: netlists venv
	$(SIGNOFF) sim signoff/lane.toml lane --corner tt

# channel ladder, fitted to the line's definition
# Nothing that CI builds depends on this file, so a line changed without
# regenerating fails tests/test_channel_fit.py there instead of being rebuilt.
spice/channel.sp: lugvane/channel.py scripts/fit_channel.py | $(VENV)/.done
	$(VPY) scripts/fit_channel.py $@

channel: venv spice/channel.sp
	$(SIGNOFF) sim signoff/lane.toml channel --corner tt

# measurement code and netlist tests
pytest: venv netlists lane_model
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

# each block's shortest bench at the crossed corners, outside CI (about 100 CPU minutes)
CROSSED_JOBS ?= 4
crossed: netlists venv
	$(VPY) scripts/crossed.py run -j $(CROSSED_JOBS)
	$(VPY) scripts/crossed.py report

plots: venv
	$(VPY) scripts/plot_channel.py doc/img/channel_loss.png
	$(VPY) scripts/plot_eye.py build/signoff/lane/spec/lane/tt doc/img/eye_tt.png

clean:
	rm -rf build

# controller logic on the lane model, Verilated once here and never inside a bench
LOGIC_DIR := build/logic
LOGIC_RTL := $(wildcard rtl/*.sv)
LOGIC_TB := $(wildcard tb/*.cpp tb/*.h)
.PHONY: logic
logic: $(LOGIC_DIR)/ctrl_bench $(LOGIC_DIR)/reset.vvp $(LOGIC_DIR)/logic_sweep_test
$(LOGIC_DIR)/ctrl_bench: $(LOGIC_RTL) $(LOGIC_TB) build/model/liblane_model.a $(MODEL_HEADERS)
	rm -rf $(LOGIC_DIR)/obj
	mkdir -p $(LOGIC_DIR)/obj
	verilator --cc --exe --build -j 1 --assert --x-initial unique --top-module ctrl_top \
		-Mdir $(LOGIC_DIR)/obj -o ctrl_bench \
		-CFLAGS "-std=c++17 -I$(CURDIR)/model -I$(CURDIR)/tb" \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
		$(LOGIC_RTL) $(filter %.cpp,$(LOGIC_TB)) $(CURDIR)/build/model/liblane_model.a
	cp $(LOGIC_DIR)/obj/ctrl_bench $@
$(LOGIC_DIR)/logic_sweep_test: tests/logic_sweep_test.cpp tb/sweep.cpp tb/sweep.h build/model/liblane_model.a $(MODEL_HEADERS)
	mkdir -p $(LOGIC_DIR)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -Itb tests/logic_sweep_test.cpp tb/sweep.cpp build/model/liblane_model.a -o $@
signoff: logic
pytest: $(LOGIC_DIR)/logic_sweep_test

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
