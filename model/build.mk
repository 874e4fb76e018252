# Including this file must not change the including Makefile's default goal.
model_default_goal := $(.DEFAULT_GOAL)

MODEL_CXX ?= g++
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Werror -fPIC -MMD -MP
MODEL_BUILD ?= build

MODEL_LIBRARY := $(MODEL_BUILD)/lib/libnitideye.a
MODEL_MEASURE := $(MODEL_BUILD)/bin/nitideye_measure
MODEL_TESTS := $(MODEL_BUILD)/bin/model_tests
MODEL_FRONT_END := $(MODEL_BUILD)/bin/nitideye_model
MODEL_PLANT_LIBRARY := $(MODEL_BUILD)/lib/libnitideye_plant.so
MODEL_AMI_CHECK := $(MODEL_BUILD)/bin/nitideye_ami_check

MODEL_MAINS := model/measure_main.cpp model/model_main.cpp model/ami_check_main.cpp
MODEL_SOURCES := $(filter-out $(MODEL_MAINS),$(wildcard model/*.cpp))
MODEL_OBJECTS := $(patsubst %.cpp,$(MODEL_BUILD)/obj/%.o,$(MODEL_SOURCES))
MODEL_MAIN_OBJECT := $(MODEL_BUILD)/obj/model/measure_main.o
MODEL_FRONT_END_OBJECT := $(MODEL_BUILD)/obj/model/model_main.o
MODEL_AMI_CHECK_OBJECT := $(MODEL_BUILD)/obj/model/ami_check_main.o
MODEL_TEST_OBJECTS := $(patsubst %.cpp,$(MODEL_BUILD)/obj/%.o,$(wildcard tests/model/*.cpp))

.PHONY: test-model plant-lib model-front-end

# LIBRARY AND FRONT END
$(MODEL_LIBRARY): $(MODEL_OBJECTS)
	@mkdir -p $(@D)
	rm -f $@
	ar rcs $@ $^

$(MODEL_MEASURE): $(MODEL_MAIN_OBJECT) $(MODEL_LIBRARY)
	@mkdir -p $(@D)
	$(MODEL_CXX) -o $@ $^

$(MODEL_FRONT_END): $(MODEL_FRONT_END_OBJECT) $(MODEL_LIBRARY)
	@mkdir -p $(@D)
	$(MODEL_CXX) -o $@ $^

model-front-end: $(MODEL_FRONT_END)

$(MODEL_AMI_CHECK): $(MODEL_AMI_CHECK_OBJECT) $(MODEL_LIBRARY)
	@mkdir -p $(@D)
	$(MODEL_CXX) -o $@ $^ -ldl

# PLANT AND AMI SHARED LIBRARY
$(MODEL_PLANT_LIBRARY): $(MODEL_OBJECTS)
	@mkdir -p $(@D)
	$(MODEL_CXX) -shared -o $@ $^

plant-lib: $(MODEL_PLANT_LIBRARY)

# UNIT TESTS
$(MODEL_TESTS): $(MODEL_TEST_OBJECTS) $(MODEL_LIBRARY)
	@mkdir -p $(@D)
	$(MODEL_CXX) -o $@ $^

# The last three lines check the front ends' own exit status.
test-model: $(MODEL_TESTS) $(MODEL_MEASURE) $(MODEL_FRONT_END) $(MODEL_PLANT_LIBRARY)
	$(MODEL_TESTS) --cases tests/cases/model
	$(MODEL_MEASURE) prbs7 --seed 0x7f --bits 8 | grep -qx 'bits = 11111110'
	$(MODEL_MEASURE) prbs7 --seed 0 --bits 8 2>/dev/null; test $$? -eq 1
	$(MODEL_FRONT_END) agreement --plant tests/cases/model/plant_ideal.txt 2>/dev/null; test $$? -eq 2

# OBJECTS
$(MODEL_BUILD)/obj/model/%.o: model/%.cpp
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c -o $@ $<

$(MODEL_BUILD)/obj/tests/model/%.o: tests/model/%.cpp
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -I. -c -o $@ $<

-include $(MODEL_OBJECTS:.o=.d) $(MODEL_MAIN_OBJECT:.o=.d) $(MODEL_FRONT_END_OBJECT:.o=.d) \
  $(MODEL_AMI_CHECK_OBJECT:.o=.d) $(MODEL_TEST_OBJECTS:.o=.d)

# IBIS-AMI PACKAGE
include ibis/build.mk

.DEFAULT_GOAL := $(model_default_goal)
