# Including this file must not change the including Makefile's default goal.
mismatch_default_goal := $(.DEFAULT_GOAL)

MISMATCH_CORNERS ?= ss,ff
MISMATCH_SAMPLES ?= 60
MISMATCH_JOBS ?= 4
MISMATCH_RUN := build/signoff/mismatch
MISMATCH_LOOP_RUN := build/signoff/mismatch_loop
MISMATCH_AMP_COMMAND := signoff sim signoff/nitideye.toml amp --corner $(MISMATCH_CORNERS) \
  --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out $(MISMATCH_RUN)
MISMATCH_LOOP_COMMAND := signoff sim signoff/nitideye.toml loop --corner $(MISMATCH_CORNERS) \
  -j $(MISMATCH_JOBS) --out $(MISMATCH_LOOP_RUN)

.PHONY: mismatch test-mismatch

# signoff sim also exits non-zero for rows that stand pending, so its exit status is not used.
# The table script reads every sample's folder and fails on any that is missing or garbled.
mismatch: netlists build/extracted/amp_chain_merged.spice
	rm -rf $(MISMATCH_RUN) $(MISMATCH_LOOP_RUN)
	-$(MISMATCH_AMP_COMMAND) 2>&1 | tee build/mismatch_amp.log
	-$(MISMATCH_LOOP_COMMAND) 2>&1 | tee build/mismatch_loop.log
	tclsh scripts/mismatch_table.tcl --amp $(MISMATCH_RUN) --loop $(MISMATCH_LOOP_RUN) \
	  --corners $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) \
	  --limits signoff/nitideye.limits.toml --out doc/mismatch.md \
	  --command "$(MISMATCH_AMP_COMMAND)" --loop-command "$(MISMATCH_LOOP_COMMAND)"

test-mismatch:
	tclsh tests/mismatch/run_tests.tcl

.DEFAULT_GOAL := $(mismatch_default_goal)
