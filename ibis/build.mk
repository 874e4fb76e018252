# Including this file must not change the including Makefile's default goal.
ami_default_goal := $(.DEFAULT_GOAL)

AMI_DIR := $(MODEL_BUILD)/ami
AMI_LIBRARY := $(AMI_DIR)/nitideye_rx.so
AMI_CORNERS := tt ss ff
AMI_PACKAGE := $(AMI_LIBRARY) $(AMI_DIR)/nitideye.ibs $(AMI_DIR)/nitideye_rx.ami \
               $(AMI_CORNERS:%=$(AMI_DIR)/plant_%.txt)
AMI_HOST := $(MODEL_BUILD)/bin/ami_host
AMI_TEST_DIR := $(MODEL_BUILD)/ami_test
AMI_IMPULSE := $(AMI_TEST_DIR)/impulse.csv
AMI_STEP_PS := 5.208333333
AMI_PYTHON ?= build/venv/bin/python

.PHONY: ami ami-plant ami-file test-ami test-ami-memory

# PACKAGE
# Only the three entry points are exported, and the C++ runtime is linked in,
# so that a channel tool can load this model beside others built with another
# compiler.
$(AMI_LIBRARY): $(MODEL_OBJECTS) ibis/exports.map
	@mkdir -p $(@D)
	$(MODEL_CXX) -shared -static-libstdc++ -static-libgcc -Wl,--version-script=ibis/exports.map \
	  -Wl,--no-undefined -o $@ $(MODEL_OBJECTS)

$(AMI_DIR)/%: ibis/%
	@mkdir -p $(@D)
	cp $< $@

ami: $(AMI_PACKAGE)

# The package's plant data, refreshed from the model bench at one corner
ami-plant: model
	cp $(MODEL_RUN)/plant.txt ibis/plant_$(CORNER).txt

# The .ami file with the receiver's impairments, from a sign-off run's spec folder
ami-file:
	@test -n "$(RUN)" || { echo "usage: make ami-file RUN=build/signoff/nitideye/spec"; exit 2; }
	tclsh scripts/ami_file.tcl --run $(RUN) --mismatch doc/mismatch.md --out ibis/nitideye_rx.ami

# TESTS
$(AMI_HOST): tests/ami/host.cpp $(MODEL_LIBRARY)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -I. -o $@ $< $(MODEL_LIBRARY) -ldl

# OpenBLAS is held to one thread, because its threads spin on a loaded machine
# and turned a one-second test into minutes.
$(AMI_IMPULSE): channel/fit.py channel/channel.spice $(VENV_STAMP)
	@mkdir -p $(@D)
	OPENBLAS_NUM_THREADS=1 $(AMI_PYTHON) channel/fit.py --impulse $@ --step_ps $(AMI_STEP_PS) \
	  --work $(AMI_TEST_DIR)/channel

AMI_HOST_RUN = $(AMI_HOST) --library $(AMI_LIBRARY) --impulse $(AMI_IMPULSE) --cases tests/cases/ami
AMI_CHECK_RUN = $(MODEL_AMI_CHECK) --library $(AMI_LIBRARY) --impulse $(AMI_IMPULSE)

# The consistency check runs on the shipped package as the model bench runs it, and must print
# its four figures at every corner. The last three calls check its own exit status.
test-ami: $(AMI_PACKAGE) $(AMI_HOST) $(AMI_IMPULSE) $(MODEL_AMI_CHECK)
	@status=0; for corner in $(AMI_CORNERS); do \
	  $(AMI_HOST_RUN) --corner $$corner || status=1; \
	  $(AMI_CHECK_RUN) --plant $(AMI_DIR)/plant_$$corner.txt > $(AMI_TEST_DIR)/check_$$corner.log || status=1; \
	  cat $(AMI_TEST_DIR)/check_$$corner.log; \
	  test $$(grep -cE '^ami_(init_eye_mv|getwave_eye_mv|eye_error_pct|bits_measured) = [0-9.e+-]+$$' \
	    $(AMI_TEST_DIR)/check_$$corner.log) -eq 4 || { echo "FAIL nitideye_ami_check at $$corner"; status=1; }; \
	done; \
	$(AMI_CHECK_RUN) 2>/dev/null; test $$? -eq 2 || { echo "FAIL nitideye_ami_check without --plant"; status=1; }; \
	$(AMI_CHECK_RUN) --plant $(AMI_DIR)/plant_tt.txt --bits 100 2>/dev/null; \
	  test $$? -eq 1 || { echo "FAIL nitideye_ami_check on fewer bits than a period"; status=1; }; \
	$(MODEL_AMI_CHECK) --library $(AMI_DIR)/absent.so --plant $(AMI_DIR)/plant_tt.txt --impulse $(AMI_IMPULSE) \
	  2>/dev/null; test $$? -eq 1 || { echo "FAIL nitideye_ami_check on a missing library"; status=1; }; \
	OPENBLAS_NUM_THREADS=1 $(AMI_PYTHON) tests/ami/test_package.py --package $(AMI_DIR) \
	  --impulse $(AMI_IMPULSE) || status=1; \
	tclsh tests/ami/ami_file_tests.tcl || status=1; \
	exit $$status

# The host and the consistency check under valgrind, at one corner with shorter patterns
AMI_VALGRIND := valgrind --error-exitcode=3 --leak-check=full --errors-for-leak-kinds=definite,indirect

test-ami-memory: $(AMI_PACKAGE) $(AMI_HOST) $(AMI_IMPULSE) $(MODEL_AMI_CHECK)
	$(AMI_VALGRIND) $(AMI_HOST_RUN) --corner ss --bits 1200
	$(AMI_VALGRIND) $(AMI_CHECK_RUN) --plant $(AMI_DIR)/plant_ss.txt --bits 127

.DEFAULT_GOAL := $(ami_default_goal)
