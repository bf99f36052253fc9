# lizard-xtal

PYTHON := .venv/bin/python
CONFIG := signoff/xtal.toml
CORNER ?= tt
BENCHES := zc locus search clamp pulling duty startup power osc loop wakeup trip bank lowesr logic flow model
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(filter-out layout/xtal_bank.tcl,$(wildcard layout/xtal_*.tcl))))
GDS := $(DRAWN:%=build/gds/%.gds)
EXTRACTED := $(DRAWN:%=build/extracted/%_merged.spice)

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
signoff: setup $(EXTRACTED)
	status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

.SECONDARY: $(DRAWN:%=build/extracted/%.spice)

# Draw every cell again with Magic, then extract each one
gds: setup
	rm -f $(GDS)
	$(MAKE) $(GDS)

layout: setup
	rm -f $(GDS) $(EXTRACTED) $(DRAWN:%=build/extracted/%.spice)
	$(MAKE) $(EXTRACTED)

# Draw one cell and add the rhigh layers that Magic leaves out
build/gds/%.gds: layout/%.tcl layout/draw.tcl | setup
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -f $@
	$(PYTHON) layout/rhigh_layers.py $@

build/gds/xtal_core.gds: layout/xtal_bank.tcl

# Extract one cell and merge its parallel fingers into the netlist that the benches simulate
build/extracted/%.spice: build/gds/%.gds ip/%.spice layout/extract.toml
	rm -f $@
	signoff extract layout/extract.toml $*

# Couplings under 0.5 fF are split to ground in the detector, the DAC and the
# squarer. Left in place, some of the detector's stalled the clamp bench at slow,
# where the base swings 0.43 V, and they slowed every whole-oscillator bench. The
# core keeps its own, which set C1, C2 and C3.
GROUND_xtal_detector := 5e-16
GROUND_xtal_dac := 5e-16
GROUND_xtal_squarer := 5e-16

build/extracted/%_merged.spice: build/extracted/%.spice
	$(PYTHON) layout/merge_parallel.py $< $@ --schematic ip/$*.spice \
		$(if $(GROUND_$*),--ground-below $(GROUND_$*))

# Measure the latch-up tie distance and the wide-metal spacing on every drawn cell
rules: $(GDS)
	for cell in $(DRAWN); do \
		$(PYTHON) layout/check_rules.py build/gds/$$cell.gds $$cell || exit 1; \
	done

# Draw each cell's picture for the documents
plot: $(GDS)
	for cell in $(DRAWN); do \
		$(PYTHON) layout/plot.py build/gds/$$cell.gds doc/$$cell.png || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Run the main bench at the typical corner
main: osc

$(BENCHES): setup $(EXTRACTED)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run the search with a 20 ohm crystal (a legal crystal well below the worst case)
rm20: setup $(EXTRACTED)
	XTAL_RM=20 signoff sim $(CONFIG) search --corner tt

# Run each block's shortest bench at the crossings of the specification's ranges (outside CI)
crossings: setup $(EXTRACTED)
	signoff run -j 2 crossings/xtal_crossings.toml

# Store the fixed trim table from the extracted core at tt with no mismatch
trim-table: setup $(EXTRACTED)
	signoff sim $(CONFIG) trimtable --corner tt
	$(PYTHON) -m benches.trim store build/signoff/xtal.sim.trimtable/spec/trimtable/tt/pulling_table.txt \
		doc/trim_table.txt

# Trim 10 mismatch samples a corner with crystals 30 ppm either side (outside CI)
trim: setup $(EXTRACTED)
	signoff sim -j 2 $(CONFIG) trim --corner tt,slow,fast --samples 10
	$(PYTHON) -m benches.trim summary build/signoff/xtal.sim.trim/spec/trim tt,slow,fast 10

# Draw the datasheet plots from the full sign-off run folders and the fixed trim table
plots: setup
	$(PYTHON) doc/plots.py
