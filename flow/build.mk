# Including this file must not change the including Makefile's default goal.
flow_default_goal := $(.DEFAULT_GOAL)

FLOW_WORK ?= build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/nitideye_logic/base

.PHONY: flow test-flow logic-layout

# The stock flow and its figures, with the reset test on the routed netlist
flow: $(VENV_STAMP)
	tclsh flow/run.tcl $(FLOW_WORK)

# UNIT TESTS
test-flow:
	tclsh tests/flow/test_report_reader.tcl
	tclsh tests/flow/test_cpu_time.tcl

# PLOT
# Draws the layout that the last `make flow` left.
logic-layout: $(VENV_STAMP)
	@test -f $(FLOW_RESULTS)/6_final.gds || { echo "no routed layout in $(FLOW_RESULTS), run make flow"; exit 1; }
	$(PY) scripts/plot_layout.py $(FLOW_RESULTS)/6_final.gds doc/logic_layout.png --width 450

.DEFAULT_GOAL := $(flow_default_goal)
