# Ebbs: `make` builds the library, `make test` runs every test and sign-off.

SHELL := /bin/bash
TCLSH ?= tclsh
PYTHON ?= python3
SIGNOFF ?= signoff
CORNERS := tt ss
PKG := $(wildcard tcl/*.tcl tcl/*.py) template/row.tcl signoff/ebbs.limits.toml signoff/ebbs.toml

# The cell list lives in signoff/ebbs.toml alone
CELLS := $(shell $(TCLSH) tcl/cells.tcl)
FLOPS := $(shell $(TCLSH) tcl/cells.tcl -flops)
ifeq ($(strip $(CELLS)),)
$(error tclsh tcl/cells.tcl gave no cells)
endif
ifeq ($(strip $(FLOPS)),)
$(error tclsh tcl/cells.tcl -flops gave no flip-flops)
endif

# pytest and liberty-parser in a virtual environment, since Debian's
# python3 refuses pip installs outside one
VENV := build/venv

.PHONY: all library layout extract characterise bench views range corners feedback-sweep sweep loop-check tcltest pytest compare comparison signoff test pending clean

all: library

# LIBRARY
library: layout extract characterise bench build/views.done

layout: $(foreach c,$(CELLS),build/gds/$(c).gds) build/lef/ebbs_site.lef

build/gds/%.gds: cells/%/topology.tcl cells/%/sizing.tcl cells/%/layout.tcl $(PKG)
	$(TCLSH) tcl/build.tcl $* -out build/cells/$* -views build

build/lef/ebbs_site.lef: template/row.tcl tcl/site_lef.tcl
	$(TCLSH) tcl/site_lef.tcl $@

# Magic's extraction through signoff, matched against the committed CDL
extract: build/extracted.done

build/extracted.done: $(foreach c,$(CELLS),build/gds/$(c).gds cdl/$(c).cdl)
	$(SIGNOFF) extract signoff/ebbs.toml $(CELLS)
	touch $@

# One corner at a time; each spreads its decks over every core
characterise: $(foreach k,$(CORNERS),build/char/$(k).done)

build/char/%.done: build/extracted.done $(foreach c,$(CELLS),cells/$(c)/topology.tcl) $(PKG)
	$(TCLSH) tcl/characterise.tcl $* -cells "$(CELLS)"
	touch $@

# Timing and energy benches of the flip-flops, as signoff runs them
bench: build/bench.done

build/bench.done: build/extracted.done $(foreach c,$(FLOPS),cells/$(c)/topology.tcl) $(PKG)
	$(TCLSH) tcl/bench.tcl timing $(FLOPS) $(foreach k,$(CORNERS),-corner $(k))
	$(TCLSH) tcl/bench.tcl energy $(FLOPS) $(foreach k,$(CORNERS),-corner $(k))
	touch $@

# Verilog with specify blocks and the datasheets, from the built Liberty
# and the energy benches
build/views.done: $(foreach k,$(CORNERS),build/char/$(k).done) build/bench.done tcl/views.tcl tcl/datasheet.tcl
	$(TCLSH) tcl/views.tcl $(CELLS)
	touch $@

# Copy the built views over the committed ones, after a change to a cell.
# The CDL goes first, because extraction matches the layout against it.
views: layout
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/
	$(MAKE) --no-print-directory library
	cp build/verilog/*.v verilog/
	mkdir -p lib doc/datasheets
	cp build/lib/*.lib lib/
	cp build/datasheets/*.rst doc/datasheets/

# Each flip-flop at its all-minimum and all-maximum points and the ends of
# its clock and write widths
range: layout
	$(TCLSH) tcl/range_ends.tcl $(FLOPS)

# Margins, writes and the functional check at the fast and skewed corners,
# from the library's extraction
SKEWED := ff sf fs

corners: extract
	for kind in margins writes functional; do \
		$(TCLSH) tcl/bench.tcl $$kind $(FLOPS) $(foreach k,$(SKEWED),-corner $(k)) -out build/corners || exit 1; \
	done

# Feedback sweep of each latch loop into reports/sweep and doc/, every
# corner; not run in CI (doc/budget.rst gives its time)
SWEPT := DFFR_X1 SDFFR_X1

feedback-sweep:
	for cell in $(SWEPT); do $(TCLSH) tcl/sweep.tcl $$cell -plot doc/sweep_$$cell.svg || exit 1; done

# Sizing loop over every free variable, after a build at both ends of each
# so that a range the layout cannot draw fails first; writes the sizing and
# keeps the log in reports/loop. Not run in CI (doc/budget.rst gives its
# time); loop-check holds each committed sizing to its log.
# LOOP_FLAGS=-resume takes the points of a stopped run from build/loop.
LOOPED := DFFR_X1
LOOP_FLAGS ?=

sweep:
	$(TCLSH) tcl/range_ends.tcl $(LOOPED) -single -out build/range_single
	for cell in $(LOOPED); do $(TCLSH) tcl/loop.tcl $$cell $(LOOP_FLAGS) || exit 1; done

loop-check:
	for cell in $(LOOPED); do $(TCLSH) tcl/loop.tcl -check $$cell || exit 1; done

tcltest:
	$(TCLSH) tests/all.tcl

$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest liberty-parser
	touch $@

pytest: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests/test_liberty.py

# Each flip-flop beside the kit's: `compare` into build/compare, as CI
# runs it, with the kit's figures from reports/kit_reference.csv;
# `comparison` measures the kit again and rewrites reports/ and doc/, and
# should run from a committed tree so that the page names its commit
KIT_COMPARED := sg13g2_dfrbpq_1 sg13g2_sdfrbpq_1 sg13g2_mux2_1

compare: extract build/bench.done
	$(TCLSH) tcl/compare.tcl -out build/compare -report build/compare -doc build/compare

comparison: extract build/bench.done
	$(SIGNOFF) extract signoff/ebbs.toml $(KIT_COMPARED)
	$(TCLSH) tcl/compare.tcl -renew 1 -out build/compare

signoff: library
	$(SIGNOFF) run signoff/ebbs.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Every stage prints its wall and CPU time; a failed stage stops the run
STAGES := library tcltest pytest range loop-check corners compare signoff
test:
	@passed=0; for stage in $(STAGES); do \
	    TIMEFORMAT="stage $$stage: wall %R s, cpu %U s user + %S s sys"; \
	    time $(MAKE) --no-print-directory $$stage || { echo "stages: $$passed passed, 1 failed"; exit 1; }; \
	    passed=$$((passed + 1)); \
	done; \
	$(MAKE) --no-print-directory pending; \
	echo "stages: $$passed passed, 0 failed"

clean:
	rm -rf build
