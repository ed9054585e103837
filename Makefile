# ==========================================================================
# Makefile  NUNAS netlists, benches, tests and sign-off
# ==========================================================================

PYTHON  ?= python3
CONFIG  := signoff/nunas.toml
BENCH   ?= function
CORNER  ?= tt
AT      ?=

LEVELS  := spice/column.sp spice/array.sp spice/nunas_macro.sp
DECKS   := benches/function.sp benches/access.sp benches/energy.sp
SCHEDULES := $(DECKS:.sp=.json)

.PHONY: all sim pytest signoff test generated crossings clean

all: $(LEVELS) $(DECKS)

# generated netlists and decks
$(LEVELS) &: spice/make_levels.py
	$(PYTHON) spice/make_levels.py

$(DECKS) $(SCHEDULES) &: benches/macro_bench.py
	$(PYTHON) benches/macro_bench.py

# one bench at one corner, e.g. make sim BENCH=access CORNER=ss
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(AT)

pytest: all
	$(PYTHON) -m pytest -q tests

# the committed generated files must match their generators
generated: all
	git diff --exit-code -- $(LEVELS) $(DECKS) $(SCHEDULES)

signoff: all
	signoff run $(CONFIG)

test: generated pytest signoff

# shortest benches at the corner crossings, run by hand and not in CI
crossings: all
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
