CORNER ?= tt
SHELL := /bin/bash

PYTHON3 ?= python3
VENV := build/venv
VENV_STAMP := $(VENV)/.installed
PY := $(VENV)/bin/python

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := termination ctle limiter offset_integrator offset_buffer offset_injector \
         strongarm deserializer divider bbpd ring_stage band_dac fine_dac clock_buffer bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup netlists measure lane eye test test-model check-channel channel-plot clean

all: netlists measure

# SET-UP
setup: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# NETLISTS
netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# MEASUREMENT LIBRARY
include model/build.mk

measure: build/bin/nitideye_measure

# CHANNEL
check-channel: $(VENV_STAMP)
	$(PY) channel/fit.py --check-only --work build/channel

channel-plot: $(VENV_STAMP)
	$(PY) channel/fit.py --check-only --plot --work build/channel

# LANE
# signoff sim also exits non-zero for rows that stand pending, so the lane counts as run when its
# figures were printed.
lane: netlists measure
	signoff sim signoff/nitideye.toml lane --corner $(CORNER) | tee build/lane_$(CORNER).log
	grep -q '^lane $(CORNER): .*bit_errors=' build/lane_$(CORNER).log

# The eye plot reads the waveform and figures that the lane run just left.
LANE_RUN := build/signoff/nitideye.sim.lane/spec/lane/$(CORNER)

eye: lane $(VENV_STAMP)
	$(PY) scripts/plot_eye.py --run $(LANE_RUN) --out doc/eye_$(CORNER).png \
	  --title "slicer input at $(CORNER), transistor lane (schematic), make eye CORNER=$(CORNER)"

# TESTS
test: netlists measure test-model check-channel
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build/xschem build/obj build/bin build/lib build/signoff build/channel
