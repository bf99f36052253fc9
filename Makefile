# lizard-xtal

PYTHON := .venv/bin/python
CONFIG := signoff/xtal.toml
CORNER ?= tt
BENCHES := zc locus search clamp pulling duty startup power osc loop wakeup trip

.PHONY: setup test unit signoff main pending rm20 $(BENCHES)

setup: .venv/.ready

.venv/.ready: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Run every test, then the whole sign-off
test: setup pending unit signoff

unit: setup
	$(PYTHON) -m pytest -v tests

signoff: setup
	signoff run $(CONFIG)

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
