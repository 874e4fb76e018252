# Including this file must not change the including Makefile's default goal.
rtl_default_goal := $(.DEFAULT_GOAL)

RTL_TOP := nitideye_logic
RTL_SOURCES := rtl/logic_pkg.sv $(filter-out rtl/logic_pkg.sv,$(sort $(wildcard rtl/*.sv)))
RTL_BUILD ?= build/rtl

.PHONY: rtl-check

# Yosys exits non-zero on a latch through the select assertion. A warning of the SystemVerilog
# front end also fails the check, because a variable left out of an asynchronous reset shows only
# as a warning there.
rtl-check: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s $(RTL_TOP) -o $(RTL_BUILD)/$(RTL_TOP).vvp $(RTL_SOURCES)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -p 'read_slang $(RTL_SOURCES) --top $(RTL_TOP); synth -top $(RTL_TOP); select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_* t:$$_DLATCHSR_*; tee -o $(RTL_BUILD)/synth_stat.txt stat'
	@! grep -n 'warning:' $(RTL_BUILD)/synth.log
	@echo "rtl-check: Icarus and Yosys read $(words $(RTL_SOURCES)) files, $(RTL_TOP) mapped with no latch"

.DEFAULT_GOAL := $(rtl_default_goal)
