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

.PHONY: all deps netlist symbols diagram demo layout layout-png nodeset check test crossings model-fit linearity-fine spectra curves records flow cosim block-diagram characteristics clean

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

# Datasheet table from the figures of the last signoff run (RUN names that run)
RUN ?= the last signoff run
characteristics:
	$(PYTHON) doc/characteristics.py build/signoff/heiboost/spec/values.csv \
	    build/signoff/heiboost/spec/table.md "$(RUN)"

# Signal-flow diagram for the README
block-diagram:
	$(PYTHON) doc/block_diagram.py

# Top level of the schematic as a picture (needs xvfb-run)
diagram: netlist
	cd xschem && PDK=ihp-sg13g2 xvfb-run -a $(XSCHEM) --rcfile xschemrc --script ../doc/diagram.tcl channel.sch

# ----------------------------------------------------------------------------
# Layout of the drawn CSP core
# ----------------------------------------------------------------------------
KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/layout/csp_core.gds build/layout/csp_core.spice

build/layout/csp_core.gds: layout/csp_core.py
	mkdir -p build/layout
	$(KLAYOUT) -zz -r layout/csp_core.py -rd out=$@

# Netlist that the benches simulate: Magic's extraction with the fingers merged.
# A layout that does not match writes none, and LVS reports why.
build/layout/csp_core.spice: build/layout/csp_core.gds layout/merge_fingers.py design/csp_core.spice
	rm -f $@ build/layout/magic/csp_core.spice
	-$(SIGNOFF) extract signoff/csp_core.toml csp_core -D own= --to build/layout/magic
	if [ -f build/layout/magic/csp_core.spice ]; then \
	    $(PYTHON) layout/merge_fingers.py build/layout/magic/csp_core.spice design/csp_core.spice $@; fi

# Picture for the documents, outside CI
layout-png: build/layout/csp_core.gds
	$(KLAYOUT) -zz -r layout/layout_png.py -rd gds=$< -rd png=doc/csp_core_layout.png -rd width=800

# ----------------------------------------------------------------------------
# Operating-point guesses of the channel benches (generated, not committed)
# ----------------------------------------------------------------------------
# Three operating points of the channel fixture (tt, ss_hot, ff_cold) written
# as .nodeset lines that benches/fixture.spice includes, and one of csp_range
# (tt) for benches/csp_range.sp; see the script. One run writes both files.
nodeset: build/nodeset.spice build/nodeset_csp_range.spice

build/nodeset.spice build/nodeset_csp_range.spice &: python/heiboost/nodeset.py \
        benches/fixture.spice benches/csp_range.sp build/channel.spice build/layout/csp_core.spice \
        signoff/heiboost.toml signoff/heiboost.limits.toml
	env PYTHONPATH=python $(PYTHON) -m heiboost.nodeset

# ----------------------------------------------------------------------------
# Sequencer for d_cosim in the self-test bench
# ----------------------------------------------------------------------------
cosim: build/seq_pair.vvp

build/seq_pair.vvp: rtl/seq.sv tb/seq_pair.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/seq.sv tb/seq_pair.sv

# ----------------------------------------------------------------------------
# Demo: a 10 pC event at the typical corner
# ----------------------------------------------------------------------------
demo: deps netlist layout nodeset
	$(PYTHON) python/heiboost/demo.py

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test: deps
	$(PYTHON) -m pytest -q tests

check: netlist layout nodeset cosim test
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "none: signoff/pending is absent"; fi

# Block benches at the crossings of the ranges, outside CI (record in doc/crossings.rst)
crossings: deps netlist layout nodeset
	$(SIGNOFF) run crossings/crossings.toml

# ----------------------------------------------------------------------------
# Self-test sequencer through the stock OpenROAD flow, into build/flow
# ----------------------------------------------------------------------------
flow:
	bash flow/run.sh

# ----------------------------------------------------------------------------
# Records of the channel model, outside CI (written into doc/)
# ----------------------------------------------------------------------------
# The model bench fits the model at each corner from its block benches and
# checks it against the transistor channel; the records then use the fits.
# The four corners run side by side, one ngspice thread each.
MODEL_CORNERS := tt ss_hot ss_cold ff_cold

model-fit: deps netlist layout nodeset
	mkdir -p build/model
	pids=""; for corner in $(MODEL_CORNERS); do \
	    $(SIGNOFF) sim signoff/heiboost.toml model --corner $$corner --out build/model/$$corner \
	        > build/model/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/model/*.log; exit $$status

linearity-fine: model-fit
	env PYTHONPATH=python $(PYTHON) -m heiboost.records linearity build/model

spectra: model-fit
	env PYTHONPATH=python $(PYTHON) -m heiboost.records spectra build/model

curves: model-fit
	env PYTHONPATH=python $(PYTHON) -m heiboost.records curves build/model

# all three from one fit
records: model-fit
	env PYTHONPATH=python $(PYTHON) -m heiboost.records linearity build/model "make records"
	env PYTHONPATH=python $(PYTHON) -m heiboost.records spectra build/model "make records"
	env PYTHONPATH=python $(PYTHON) -m heiboost.records curves build/model "make records"

clean:
	rm -rf build
