SIGNOFF ?= signoff
CORNER ?= tt
CONFIG := signoff/nakar.toml

.PHONY: all test signoff loop bench clean

all: measure

include model/rules.mk

# the loop at one corner, through signoff
loop: measure
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# one bench at one corner
bench: measure
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: measure
	$(SIGNOFF) run $(CONFIG)

test: test-measure signoff

clean:
	rm -rf build
