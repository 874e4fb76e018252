# Including this file must not change the including Makefile's default goal.
rtl_default_goal := $(.DEFAULT_GOAL)

RTL_TOP := nitideye_logic
RTL_SOURCES := rtl/logic_pkg.sv $(filter-out rtl/logic_pkg.sv,$(sort $(wildcard rtl/*.sv)))
RTL_BUILD ?= build/rtl
RTL_PYTHON ?= python3

.PHONY: rtl-check test-rtl-check

# Yosys exits non-zero on a latch through the select assertion. A warning of the SystemVerilog
# front end also fails the check, because a variable left out of an asynchronous reset shows only
# as a warning there.
#
# The synchroniser check reads a second netlist, read and flattened as the flow does it. read_slang
# keeps the hierarchy and Yosys flattens it, which leaves a $scopeinfo cell naming the module of
# every instance, where the flattening of read_slang itself leaves none.
rtl-check: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s $(RTL_TOP) -o $(RTL_BUILD)/$(RTL_TOP).vvp $(RTL_SOURCES)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -p 'read_slang $(RTL_SOURCES) --top $(RTL_TOP); synth -top $(RTL_TOP); select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_* t:$$_DLATCHSR_*; tee -o $(RTL_BUILD)/synth_stat.txt stat'
	@! grep -n 'warning:' $(RTL_BUILD)/synth.log
	@echo "rtl-check: Icarus and Yosys read $(words $(RTL_SOURCES)) files, $(RTL_TOP) mapped with no latch"
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/flat.log -p 'read_slang $(RTL_SOURCES) --keep-hierarchy --top $(RTL_TOP); synth -flatten -noabc -top $(RTL_TOP); write_json $(RTL_BUILD)/flat.json'
	$(RTL_PYTHON) scripts/sync_check.py $(RTL_BUILD)/flat.json --require sync_bit --require reset_sync --require freq_acquire

# UNIT TESTS
test-rtl-check:
	$(RTL_PYTHON) -m unittest discover --start-directory tests/rtl --pattern 'test_*.py'

.DEFAULT_GOAL := $(rtl_default_goal)
