# Ebbs: `make` builds the library, `make test` runs every test and sign-off.

SHELL := /bin/bash
CELLS := INV_X1 TAP DFFR_X1 SDFFR_X1 EDFFR_X1
FLOPS := DFFR_X1 SDFFR_X1 EDFFR_X1
CORNERS := tt ss
TCLSH ?= tclsh
PYTHON ?= python3
SIGNOFF ?= signoff
PKG := $(wildcard tcl/*.tcl tcl/*.py) template/row.tcl signoff/ebbs.limits.toml

.PHONY: all library layout extract characterise views range tcltest pytest compare comparison signoff test pending clean

all: library

# LIBRARY
library: layout extract characterise build/views.done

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

# Verilog with specify blocks and the datasheets, from the built Liberty
build/views.done: $(foreach k,$(CORNERS),build/char/$(k).done) tcl/views.tcl tcl/datasheet.tcl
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

# Each flip-flop at the low and high end of each free width
range: layout
	$(TCLSH) tcl/range_ends.tcl $(FLOPS)

tcltest:
	$(TCLSH) tests/all.tcl

pytest:
	$(PYTHON) -m pytest -q tests/test_liberty.py

# Each flip-flop beside the kit's: `compare` into build/compare, as CI
# runs it; `comparison` rewrites reports/ and doc/ from a clean tree
KIT_COMPARED := sg13g2_dfrbpq_1 sg13g2_sdfrbpq_1 sg13g2_mux2_1

compare: extract
	$(SIGNOFF) extract signoff/ebbs.toml $(KIT_COMPARED)
	$(TCLSH) tcl/compare.tcl -out build/compare -report build/compare -doc build/compare

comparison: extract
	$(SIGNOFF) extract signoff/ebbs.toml $(KIT_COMPARED)
	$(TCLSH) tcl/compare.tcl -out build/compare

signoff: library
	$(SIGNOFF) run signoff/ebbs.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Every stage prints its wall and CPU time; a failed stage stops the run
STAGES := library tcltest pytest range compare signoff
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
