CORNER ?= tt
SHELL := /bin/bash

PYTHON3 ?= python3
VENV := build/venv
VENV_STAMP := $(VENV)/.installed
PY := $(VENV)/bin/python

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := termination ctle limiter offset_integrator offset_buffer offset_injector \
         strongarm deserializer divider bbpd ring_stage band_dac fine_dac clock_buffer bias \
         signal_detect ring_regulator
NETLISTS := $(CELLS:%=build/xschem/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup netlists measure model plant-case lane lane-open eye jtol train test test-model check-channel channel-plot clean

all: netlists measure plant-lib model-front-end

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

# MODEL, LOGIC AND FIT
include model/build.mk
include rtl/build.mk
include tb/build.mk
include scripts/fit.mk
include layout/build.mk
include scripts/mismatch.mk
include scripts/datasheet.mk
include scripts/noise.mk
include flow/build.mk

measure: build/bin/nitideye_measure

# CHANNEL
check-channel: $(VENV_STAMP)
	$(PY) channel/fit.py --check-only --work build/channel

channel-plot: $(VENV_STAMP)
	$(PY) channel/fit.py --check-only --plot --work build/channel

# MODEL AND LANE
# signoff sim also exits non-zero for rows that stand pending, so a bench counts as run when its
# figures were printed. signoff takes the merged netlists of the drawn blocks as they are, so they
# are rebuilt here.
BENCH_DEPS := netlists build/extracted/amp_chain_merged.spice build/extracted/strongarm_merged.spice measure \
              plant-lib model-front-end $(VENV_STAMP) \
              $(MODEL_AMI_CHECK) $(AMI_PACKAGE) $(AMI_IMPULSE)

model: $(BENCH_DEPS)
	signoff sim signoff/nitideye.toml model --corner $(CORNER) | tee build/model_$(CORNER).log
	grep -q '^lock_time_us = ' $(MODEL_RUN)/command.log

lane: $(BENCH_DEPS)
	signoff sim signoff/nitideye.toml lane --corner $(CORNER) | tee build/lane_$(CORNER).log
	grep -q '^bit_errors = ' $(LANE_RUN)/command.log

# The logic bench's plant, characterised at tt and committed
plant-case: CORNER = tt
plant-case: model
	cp $(MODEL_RUN)/plant.txt tests/cases/model/plant_tt.txt

# The lane with cdr_en held low, a bench control whose figures go into the design notes
lane-open: $(BENCH_DEPS)
	NITIDEYE_CDR=off signoff sim signoff/nitideye.toml lane --corner $(CORNER) --out build/signoff/lane_open \
	  | tee build/lane_open_$(CORNER).log
	grep -q '^cdr_enabled = 0' build/signoff/lane_open/spec/lane/$(CORNER)/command.log

# The plots read the waveform, figures and trace that the run just left.
LANE_RUN := build/signoff/nitideye.sim.lane/spec/lane/$(CORNER)
MODEL_RUN := build/signoff/nitideye.sim.model/spec/model/$(CORNER)

# The statistical eye comes from the model bench, because the lane runs no ring jitter.
eye: lane model
	$(PY) scripts/plot_eye.py --run $(LANE_RUN) --model_run $(MODEL_RUN) --out doc/eye_$(CORNER).png \
	  --title "slicer input at $(CORNER), lane with the extracted chain, beside the model's statistical eye, make eye CORNER=$(CORNER)"

jtol: model
	$(PY) scripts/jtol_sweep.py --run $(MODEL_RUN) --model build/bin/nitideye_model --corner $(CORNER) \
	  --command "make jtol CORNER=$(CORNER)" --table doc/jtol_$(CORNER).md --csv $(MODEL_RUN)/jtol_sweep.csv
	$(PY) scripts/plot_jtol.py --csv $(MODEL_RUN)/jtol_sweep.csv --out doc/jtol_$(CORNER).png \
	  --title "sinusoidal jitter tolerance of the model at $(CORNER), make jtol CORNER=$(CORNER)"

train: model
	$(PY) scripts/plot_train.py --trace $(MODEL_RUN)/lock_300/trace.csv --out doc/train_$(CORNER).png \
	  --title "lock from reset at +300 ppm, logic on the model at $(CORNER), make train CORNER=$(CORNER)"

# TESTS
# The builds and unit tests do not depend on one another, so they run in parallel ahead of the
# sign-off runs, which use every core themselves.
TEST_JOBS ?= 8
TEST_PARTS := netlists build/layout/amp_chain.gds build/lvs/amp_chain.spice \
              build/extracted/amp_chain_merged.spice build/layout/strongarm.gds build/lvs/strongarm.spice \
              build/extracted/strongarm_merged.spice measure plant-lib model-front-end \
              test-model test-fit test-logic test-mismatch test-merge test-datasheet test-ami test-noise test-flow rtl-check test-rtl-check check-channel

# The sign-off runs of the three configurations go side by side, each into its own log, because
# the drawn blocks' runs are short and would otherwise wait for the slice's. Each log is printed
# whole once every run has ended, behind a line with the run's wall time, so that each run still
# ends on its verdict.
test:
	$(MAKE) --no-print-directory -j $(TEST_JOBS) $(TEST_PARTS)
	@mkdir -p build/test; pids=""; for config in $(CONFIGS); do \
	  name=build/test/$$(basename $$config .toml); \
	  ( start=$$(date +%s); signoff run $$config > $$name.log 2>&1; code=$$?; \
	    echo "$$config: signoff run took $$(( $$(date +%s) - start )) s" > $$name.time; exit $$code ) & \
	  pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  name=build/test/$$(basename $$config .toml); cat $$name.time $$name.log; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build/xschem build/obj build/bin build/lib build/signoff build/channel build/rtl build/logic \
	  build/layout build/lvs build/extracted build/tests \
	  build/ami build/ami_test
