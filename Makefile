# gopstimbias build, main job and tests

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/gopstimbias.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MACRO   := build/signoff/gopstimbias.sim.macro/spec/macro/typ

JOBS    ?= 4

.PHONY: all setup sequencer macro test pytest signoff crossings startup-seeds curves clean

all: sequencer layout

include layout/layout.mk

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# sequencer for ngspice's d_cosim
sequencer: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# main job: the whole macro at the typical corner, and a plot of its pulse
macro: setup sequencer layout
	$(SIGNOFF) sim $(CONFIG) macro --corner typ
	$(PYTHON) -m measure.plot $(MACRO)/macro.dat build/macro_pulse.png "macro bench, typ (schematic, reference extracted)"
	@echo "pulse plot: build/macro_pulse.png"

# tests: measurement tests, then signoff on every configuration
test: setup sequencer layout pytest signoff

pytest: setup
	$(PYTHON) -m pytest

signoff: setup sequencer layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# runs outside CI: each block's short benches at the crossings of process, passives,
# supply and temperature, and the start-up over 40 seeds with the branch sources skewed
CROSSING_CORNERS := slow_cold_high fast_hot_low ss_bcs_high_hot ff_wcs_low_cold
CROSSING_BENCHES := output compliance drift wakeup startup loop powerdown supply_step trip vddl

crossings: setup sequencer layout
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	  $(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    -j $(JOBS) --out build/crossings/$$corner; \
	  $(SIGNOFF) sim crossings/crossings.toml output --corner $$corner --samples 0 --at code=0,15 \
	    -j $(JOBS) --out build/crossings/$$corner-codes; \
	done 2>&1 | tee build/crossings/summary.log

startup-seeds: setup
	$(PYTHON) crossings/make_skew.py
	for skew in plus minus; do for corner in typ slow fast; do \
	  $(SIGNOFF) sim build/skew/$$skew.toml startup --corner $$corner --samples 40 \
	    -j $(JOBS) --out build/skew/run-$$skew-$$corner; \
	done; done 2>&1 | tee build/skew/summary.log

# datasheet curves in doc/: the sweeps of datasheet/ and the transient benches at the three
# corners, the compliance sweep at the lowest supply
CURVE_RUNS    := build/curves
CURVE_CORNERS := typ,slow,fast
CURVE_BENCHES := code_sweep drift_sweep wakeup trip supply_step
CURVE_JOBS    ?= 3

curves: setup layout
	$(SIGNOFF) sim datasheet/curves.toml $(CURVE_BENCHES) --corner $(CURVE_CORNERS) --samples 0 \
	  -j $(CURVE_JOBS) --out $(CURVE_RUNS)/corners
	$(SIGNOFF) sim datasheet/curves.toml compliance_sweep --corner $(CURVE_CORNERS) --at vdd=2.8 --samples 0 \
	  -j $(CURVE_JOBS) --out $(CURVE_RUNS)/compliance
	$(PYTHON) -m datasheet.draw $(CURVE_RUNS) doc

clean:
	rm -rf build
