SIGNOFF ?= signoff
CORNER ?= tt
CONFIG := signoff/nakar.toml

.PHONY: all test signoff loop bench fi-sweep loop-single drift plots clean

all: measure

include model/measure/rules.mk
include model/loop/rules.mk
include tb/rules.mk

# the loop at one corner, through signoff
loop: measure
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# one bench at one corner
bench: measure
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# recorded runs, outside CI
fi-sweep: measure
	python3 benches/fi_sweep.py --corner $(CORNER)

loop-single: measure
	python3 benches/loop.py --corner $(CORNER) --single

drift: measure
	python3 benches/drift.py

# needs matplotlib, and the run folders that osc and loop leave in build/
plots:
	python3 doc/plots.py

signoff: measure
	$(SIGNOFF) run $(CONFIG)

# the unit tests run last, so that their count closes the log
test: signoff test-measure

clean:
	rm -rf build
