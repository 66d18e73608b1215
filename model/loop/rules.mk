MODEL_CXX ?= g++
MODEL_CXXFLAGS := -std=c++20 -O2 -Wall -Wextra -Werror
MODEL_OBJ := build/model
VERILATED := build/verilated
VERILATOR_ROOT := $(shell verilator --getenv VERILATOR_ROOT)
RTL := $(wildcard rtl/*.sv)
RTL_INCLUDES := $(wildcard rtl/*.svh)

MODEL_SOURCES := analysis filter loop oscillator parameters pump logic
MODEL_HEADERS := $(wildcard model/loop/*.hpp)

# for benches built on the loop (tb/rules.mk)
LOOP_OBJECTS := $(MODEL_SOURCES:%=$(MODEL_OBJ)/%.o)
LOOP_LIBRARIES := $(VERILATED)/Vnakar_ctrl__ALL.a $(VERILATED)/libverilated.a
LOOP_CXXFLAGS := $(MODEL_CXXFLAGS) -Imodel/loop

.PHONY: model test-model

model: build/bin/nakar_model

# the Verilated logic and Verilator's own runtime, built by the makefile that Verilator writes
$(VERILATED)/Vnakar_ctrl.mk: $(RTL) $(RTL_INCLUDES)
	@mkdir -p $(@D)
	verilator --cc -O2 --top-module nakar_ctrl -Irtl --Mdir $(VERILATED) $(RTL)

$(VERILATED)/Vnakar_ctrl__ALL.a $(VERILATED)/libverilated.a &: $(VERILATED)/Vnakar_ctrl.mk
	$(MAKE) -C $(VERILATED) -f Vnakar_ctrl.mk Vnakar_ctrl__ALL.a libverilated.a

# Verilator's headers come in as system headers, so that -Werror judges only the model's own code
$(MODEL_OBJ)/logic.o: model/loop/logic.cpp model/loop/logic.hpp $(VERILATED)/Vnakar_ctrl__ALL.a
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -isystem $(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd -c $< -o $@

$(MODEL_OBJ)/%.o: model/loop/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c $< -o $@

MODEL_LINK := $(LOOP_OBJECTS) $(LOOP_LIBRARIES) -pthread

build/bin/nakar_model: $(MODEL_OBJ)/main.o $(LOOP_OBJECTS) $(LOOP_LIBRARIES)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_OBJ)/main.o $(MODEL_LINK) -o $@

build/bin/test_model: $(MODEL_OBJ)/test_model.o $(LOOP_OBJECTS) $(LOOP_LIBRARIES)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_OBJ)/test_model.o $(MODEL_LINK) -o $@

test-model: build/bin/test_model build/bin/nakar_model
	build/bin/test_model tests/cases/model $(MODEL_OBJ)/scratch
