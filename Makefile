# Ebbs: `make` builds the library, `make test` runs every test and sign-off.

SHELL := /bin/bash
CELLS := INV_X1 TAP DFFR_X1
FLOPS := DFFR_X1
TCLSH ?= tclsh
SIGNOFF ?= signoff
PKG := $(wildcard tcl/*.tcl tcl/*.py) template/row.tcl

.PHONY: all library views range tcltest signoff test pending clean

all: library

# LIBRARY
library: $(foreach c,$(CELLS),build/gds/$(c).gds) build/lef/ebbs_site.lef

build/gds/%.gds: cells/%/topology.tcl cells/%/sizing.tcl cells/%/layout.tcl $(PKG)
	$(TCLSH) tcl/build.tcl $* -out build/cells/$* -views build

build/lef/ebbs_site.lef: template/row.tcl tcl/site_lef.tcl
	$(TCLSH) tcl/site_lef.tcl $@

# Copy the built views over the committed ones, after a change to a cell
views: library
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# Each flip-flop at the low and high end of each free width
range: library
	$(TCLSH) tcl/range_ends.tcl $(FLOPS)

tcltest:
	$(TCLSH) tests/all.tcl

signoff: library
	$(SIGNOFF) run signoff/ebbs.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Every stage prints its wall and CPU time; a failed stage stops the run
STAGES := tcltest library range signoff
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
