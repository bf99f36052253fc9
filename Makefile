# lizard-xtal

PYTHON := .venv/bin/python
CONFIG := signoff/xtal.toml
CORNER ?= tt
BENCHES := zc locus search clamp pulling duty startup power osc loop wakeup trip bank lowesr logic flow model
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/gds/xtal_core.gds

.PHONY: setup test unit signoff main pending rm20 crossings gds layout rules plot trim trim-table plots $(BENCHES)

setup: .venv/.ready

.venv/.ready: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Run every test, then the whole sign-off
test: setup pending unit layout rules signoff

unit: setup
	$(PYTHON) -m pytest -v tests

# Run each configuration, the drawn core's too, and fail if any fails
signoff: setup
	status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# Draw the core with Magic and add the rhigh layers that Magic leaves out
gds: setup
	rm -f $(CORE_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/xtal_core.tcl < /dev/null
	test -f $(CORE_GDS)
	$(PYTHON) layout/rhigh_layers.py $(CORE_GDS)

# Extract the core and merge its parallel fingers into the netlist that the benches simulate
layout: gds
	rm -f build/extracted/xtal_core.spice build/extracted/xtal_core_merged.spice
	signoff extract layout/extract.toml xtal_core
	$(PYTHON) layout/merge_parallel.py build/extracted/xtal_core.spice build/extracted/xtal_core_merged.spice \
		--schematic ip/xtal_core.spice

# Measure the latch-up tie distance and the wide-metal spacing on the drawn core
rules: gds
	$(PYTHON) layout/check_rules.py $(CORE_GDS) xtal_core

# Draw the core's picture for the documents
plot: gds
	$(PYTHON) layout/plot.py $(CORE_GDS) doc/xtal_core.png

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Run the main bench at the typical corner
main: osc

$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run the search with a 20 ohm crystal (a legal crystal well below the worst case)
rm20: setup
	XTAL_RM=20 signoff sim $(CONFIG) search --corner tt

# Run each block's shortest bench at the crossings of the specification's ranges (outside CI)
crossings: setup layout
	signoff run -j 2 crossings/xtal_crossings.toml

# Store the fixed trim table from the extracted core at tt with no mismatch
trim-table: setup
	signoff sim $(CONFIG) trimtable --corner tt
	$(PYTHON) -m benches.trim store build/signoff/xtal.sim.trimtable/spec/trimtable/tt/pulling_table.txt \
		doc/trim_table.txt

# Trim 10 mismatch samples a corner with crystals 30 ppm either side (outside CI)
trim: setup
	signoff sim -j 2 $(CONFIG) trim --corner tt,slow,fast --samples 10
	$(PYTHON) -m benches.trim summary build/signoff/xtal.sim.trim/spec/trim tt,slow,fast 10

# Draw the datasheet plots from the full sign-off run folders and the fixed trim table
plots: setup
	$(PYTHON) doc/plots.py
