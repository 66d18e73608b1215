SIGNOFF ?= signoff
CORNER ?= tt
CONFIG := signoff/nakar.toml

.PHONY: all test unit-tests signoff loop bench fi-sweep loop-single trim-full plots clean

all: measure model build/bin/logic_bench

include model/measure/rules.mk
include model/loop/rules.mk
include tb/rules.mk

# the loop at one corner, through signoff
loop: all
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# one bench at one corner
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# recorded runs, outside CI
fi-sweep: all
	python3 benches/fi_sweep.py --corner $(CORNER)

loop-single: all
	python3 benches/loop.py --corner $(CORNER) --single

trim-full: all
	python3 benches/osc_trim.py --corner $(CORNER) --full

# needs matplotlib, a model bench corner folder and an osc bench corner folder, for example
# make plots MODEL_RUN=build/signoff/model/tt OSC_RUN=build/signoff/osc/tt STATE="21ff165, clean work tree"
plots:
	python3 doc/plots.py $(MODEL_RUN) --osc $(OSC_RUN) --state "$(STATE)"

# half the processors, because on these machines a 37 s ngspice run took 39 s with three others beside it and 52 s
# with seven, and the longest benches then come near their 25-minute time-out
SIGNOFF_JOBS ?= $(shell n=$$(nproc); if [ $$n -ge 4 ]; then echo $$((n / 2)); else echo $$n; fi)

signoff: all
	$(SIGNOFF) run $(CONFIG) -j $(SIGNOFF_JOBS)

# the unit tests run last, and their summed count closes the log
test: signoff unit-tests

UNIT_TESTS := \
	"build/bin/test_measure tests/cases/measure $(MEASURE_OBJ)/scratch" \
	"build/bin/test_model tests/cases/model $(MODEL_OBJ)/scratch" \
	"python3 benches/lib/test_bench.py" \
	"python3 benches/lib/test_phase_noise.py" \
	"python3 benches/lib/test_node_e.py" \
	"python3 benches/pump.py --test" \
	"python3 benches/icp_table.py --test" \
	"python3 benches/test_osc.py" \
	"python3 benches/test_varactor_conversion.py"

unit-tests: build/bin/test_measure build/bin/test_model build/bin/nakar_model build/bin/nakar_measure
	@status=0; : > build/unit.log; \
	for test in $(UNIT_TESTS); do \
	  $$test > build/unit.part 2>&1 || status=1; \
	  cat build/unit.part; cat build/unit.part >> build/unit.log; \
	done; \
	awk '/^[0-9]+ passed, [0-9]+ failed$$/ { passed += $$1; failed += $$3 } \
	     END { printf "%d passed, %d failed\n", passed, failed }' build/unit.log; \
	exit $$status

clean:
	rm -rf build
