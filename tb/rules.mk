LOGIC_OBJ := build/logic

.PHONY: logic-bench

$(LOGIC_OBJ)/logic_bench.o: tb/logic_bench.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(LOOP_CXXFLAGS) -c $< -o $@

build/bin/logic_bench: $(LOGIC_OBJ)/logic_bench.o $(LOOP_OBJECTS) $(LOOP_LIBRARIES)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(LOOP_CXXFLAGS) $< $(LOOP_OBJECTS) $(LOOP_LIBRARIES) -pthread -o $@

$(LOGIC_OBJ)/reset_test.vvp: tb/reset_test.sv $(RTL) $(RTL_INCLUDES)
	@mkdir -p $(@D)
	iverilog -g2012 -Irtl -o $@ tb/reset_test.sv $(RTL)

# the same test with one output forced unknown, which it must count
$(LOGIC_OBJ)/reset_test_self.vvp: tb/reset_test.sv $(RTL) $(RTL_INCLUDES)
	@mkdir -p $(@D)
	iverilog -g2012 -Irtl -DFORCE_UNKNOWN -o $@ tb/reset_test.sv $(RTL)

# the parameters follow the logic's pump table, so they are written at build time
$(LOGIC_OBJ)/typical.params: tests/cases/logic/make_params.py rtl/nakar_icp_table.svh
	@mkdir -p $(@D)
	python3 tests/cases/logic/make_params.py $@

logic-bench: build/bin/logic_bench $(LOGIC_OBJ)/typical.params $(LOGIC_OBJ)/reset_test.vvp $(LOGIC_OBJ)/reset_test_self.vvp
	vvp -n $(LOGIC_OBJ)/reset_test_self.vvp | grep -q '^reset_unknown_outputs = [1-9]'
	build/bin/logic_bench $(LOGIC_OBJ)/typical.params tests/cases/logic
	vvp -n $(LOGIC_OBJ)/reset_test.vvp
