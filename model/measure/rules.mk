MEASURE_CXX ?= g++
MEASURE_CXXFLAGS := -std=c++20 -O2 -Wall -Wextra -Werror
MEASURE_OBJ := build/measure

.PHONY: measure test-measure

measure: build/bin/nakar_measure

$(MEASURE_OBJ)/measure.o: model/measure/measure.cpp model/measure/measure.hpp
	@mkdir -p $(@D)
	$(MEASURE_CXX) $(MEASURE_CXXFLAGS) -c $< -o $@

$(MEASURE_OBJ)/measure_main.o: model/measure/measure_main.cpp model/measure/measure.hpp
	@mkdir -p $(@D)
	$(MEASURE_CXX) $(MEASURE_CXXFLAGS) -c $< -o $@

$(MEASURE_OBJ)/test_measure.o: model/measure/test_measure.cpp model/measure/measure.hpp
	@mkdir -p $(@D)
	$(MEASURE_CXX) $(MEASURE_CXXFLAGS) -c $< -o $@

build/bin/nakar_measure: $(MEASURE_OBJ)/measure.o $(MEASURE_OBJ)/measure_main.o
	@mkdir -p $(@D)
	$(MEASURE_CXX) $(MEASURE_CXXFLAGS) $^ -o $@

build/bin/test_measure: $(MEASURE_OBJ)/measure.o $(MEASURE_OBJ)/test_measure.o
	@mkdir -p $(@D)
	$(MEASURE_CXX) $(MEASURE_CXXFLAGS) $^ -o $@

# the scratch folder takes the waveforms that the tests generate
test-measure: build/bin/test_measure build/bin/nakar_measure
	build/bin/test_measure tests/cases/measure $(MEASURE_OBJ)/scratch
