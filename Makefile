# ----------------------------------------------------------------------------
# Makefile    knitphase build, lane runs and tests
# ----------------------------------------------------------------------------

CORNER  ?= tt
PYTHON  ?= python3
CONFIG  := signoff/knitphase.toml
CELLS   := $(wildcard cells/*.sch)
NETLIST := $(patsubst cells/%.sch,build/cells/%.spice,$(CELLS))
PACKAGES := numpy scipy scikit-rf matplotlib pytest
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp/knitphase-home)

.PHONY: all build cells channel lane blocks test deps plots clean

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build: deps cells channel

cells: $(NETLIST)

# xschem wants a writable ~/.xschem, even in a netlist-only run
build/cells/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/sym/*.sym)
	@mkdir -p build/cells $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory' \
	    -o build/cells -N $*.spice $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit $* (see build/cells/$*.log)"; exit 1; }

channel: deps
	$(PYTHON) -m knitphase.channel write

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

lane: build
	signoff sim $(CONFIG) lane --corner $(CORNER)

blocks: build
	signoff sim $(CONFIG) blocks --corner $(CORNER)

plots: build
	$(PYTHON) -m knitphase.channel plot

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q tests

deps:
	@$(PYTHON) -c "import numpy, scipy, skrf, matplotlib, pytest" 2>/dev/null || \
	    $(PYTHON) -m pip install -q $(PACKAGES)

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Longer sweeps, run by hand and recorded in the README
# ----------------------------------------------------------------------------

.PHONY: ring
ring: build
	$(PYTHON) -m knitphase.bench ring --corner $(CORNER)
