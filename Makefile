# ============================================================================
# Makefile  heiboost build, demo and checks
# ============================================================================

PYTHON  ?= python3
XSCHEM  ?= xschem
NGSPICE ?= ngspice
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

SYMBOLS := $(patsubst design/%.spice,xschem/%.sym,$(wildcard design/*.spice))

.PHONY: all deps netlist symbols diagram demo check test crossings clean

all: netlist

# ----------------------------------------------------------------------------
# Pinned Python packages
# ----------------------------------------------------------------------------
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
symbols:
	$(PYTHON) xschem/make_symbols.py

netlist: build/channel.spice

build/channel.spice: xschem/channel.sch xschem/make_symbols.py xschem/xschemrc $(wildcard design/*.spice)
	mkdir -p build "$(HOME)/.xschem"
	$(PYTHON) xschem/make_symbols.py
	cd xschem && PDK=ihp-sg13g2 $(XSCHEM) -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1' \
	    -o ../build -N channel.spice channel.sch
	grep -q '^\.subckt channel ' build/channel.spice
	! grep -q 'IS MISSING' build/channel.spice

# Block diagram for the README, generated from the schematic (needs xvfb-run)
diagram: netlist
	cd xschem && PDK=ihp-sg13g2 xvfb-run -a $(XSCHEM) --rcfile xschemrc --script ../doc/diagram.tcl channel.sch

# ----------------------------------------------------------------------------
# Demo: a 10 pC event at the typical corner
# ----------------------------------------------------------------------------
demo: deps netlist
	$(PYTHON) python/heiboost/demo.py

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test: deps
	$(PYTHON) -m pytest -q tests

check: netlist test
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# Block benches at the crossings of the ranges, outside CI (record in doc/crossings.rst)
crossings: deps netlist
	$(SIGNOFF) run crossings/crossings.toml

clean:
	rm -rf build
