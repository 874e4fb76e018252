# Including this file must not change the including Makefile's default goal.
tb_default_goal := $(.DEFAULT_GOAL)

LOGIC_PYTHON ?= build/venv/bin/python
LOGIC_PLANT ?= tests/cases/model/plant_tt.txt
LOGIC_WORK ?= build/logic

.PHONY: logic-bench reset-test test-logic

# BENCHES
logic-bench: plant-lib $(VENV_STAMP)
	$(LOGIC_PYTHON) tb/logic_bench.py --plant $(LOGIC_PLANT) --work $(LOGIC_WORK)/bench

reset-test: $(VENV_STAMP)
	$(LOGIC_PYTHON) tb/reset_test.py --work $(LOGIC_WORK)/reset

# UNIT TESTS
test-logic: plant-lib $(VENV_STAMP)
	$(LOGIC_PYTHON) -m unittest discover -s tb -p 'test_*.py'

.DEFAULT_GOAL := $(tb_default_goal)
