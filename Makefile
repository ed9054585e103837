# ==========================================================================
# Makefile  NUNAS netlists, benches, tests and sign-off
# ==========================================================================

PYTHON  ?= python3
PYTHON_EXE ?= python3
CONFIG  := signoff/nunas.toml
CONFIGS := signoff/nunas.toml signoff/column.toml
BENCH   ?= function
CORNER  ?= tt
AT      ?=

LEVELS  := spice/column.sp spice/column_pair.sp spice/array.sp spice/nunas_macro.sp
DECKS   := benches/function.sp benches/access.sp benches/energy.sp benches/cases.sp
SCHEDULES := $(DECKS:.sp=.json)
LAYOUT  := build/layout/column.gds
PAIR    := build/layout/column_pair.gds
MERGED  := build/layout/column_merged.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout figure sim pytest signoff test generated crossings cases pin-timing flow clean

all: $(LEVELS) $(DECKS) $(LAYOUT) $(PAIR) $(MERGED)

# generated netlists and decks
$(LEVELS) &: spice/make_levels.py
	$(PYTHON) spice/make_levels.py

$(DECKS) $(SCHEDULES) &: harness/macro_bench.py
	$(PYTHON) harness/macro_bench.py

# drawn column, and two of them abutted
layout: $(LAYOUT) $(PAIR)

$(LAYOUT): layout/column.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/column.tcl < /dev/null > magic.log 2>&1
	test -s $@

$(PAIR): layout/column_pair.tcl $(LAYOUT)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/column_pair.tcl < /dev/null > pair.log 2>&1
	test -s $@

# The macro's benches simulate the extraction with each pull-down's three
# fingers as one nf=3 device, which a third fewer devices make cheaper.
$(MERGED): $(LAYOUT) layout/merge_fingers.py signoff/column.toml
	signoff extract signoff/column.toml column
	$(PYTHON) layout/merge_fingers.py build/extracted/column.spice $@

figure: doc/figures/column_layout.png

doc/figures/column_layout.png: doc/column_figure.py $(LAYOUT)
	$(PYTHON_EXE) doc/column_figure.py $(LAYOUT) $@

# one bench at one corner, e.g. make sim BENCH=access CORNER=ss
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(AT)

pytest: all
	$(PYTHON) -m pytest -q tests

# the committed generated files must match their generators
generated: all
	git diff --exit-code -- $(LEVELS) $(DECKS) $(SCHEDULES)

# Every configuration runs, and the target fails if any of them fails.
signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: generated pytest signoff

# shortest benches at the corner crossings, run by hand and not in CI
crossings: all
	$(PYTHON) harness/crossings.py

# access spacings at the slow and skewed corners, run by hand and not in CI
cases: all
	signoff sim $(CONFIG) cases --corner ss,sf,fs -j 3 --out build/cases

# setup and hold of the input pins, run by hand and not in CI
# Setup is shorter at 1.98 V and runs at 1.62 V only. Hold follows the
# macro's clock buffer and runs at both supplies. Every run simulates both
# input edges at once, so -j 1 keeps the target on two cores.
PIN_CORNERS ?= tt,ss,ff,sf,fs
PIN_OUT     := build/pin_timing

pin-timing:
	signoff sim $(CONFIG) pin_setup --corner $(PIN_CORNERS) --at vdd=1.62 --at temp=0,70 -j 1 --out $(PIN_OUT)/setup
	signoff sim $(CONFIG) pin_hold --corner $(PIN_CORNERS) --at vdd=1.62,1.98 --at temp=0,70 -j 1 --out $(PIN_OUT)/hold
	$(PYTHON) harness/pin_timing.py table $(PIN_OUT)

# self-test placed, routed and timed by the stock flow
flow:
	bash flow/run_flow.sh build/flow

clean:
	rm -rf build
