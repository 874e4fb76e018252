# Including this file must not change the including Makefile's default goal.
fit_default_goal := $(.DEFAULT_GOAL)

FIT_PYTHON ?= build/venv/bin/python

.PHONY: test-fit

# VENV_STAMP is defined only when the top Makefile includes this file.
test-fit: $(VENV_STAMP)
	$(FIT_PYTHON) tests/fit/run_tests.py --cases tests/cases/fit

.DEFAULT_GOAL := $(fit_default_goal)
