# =====================================================================
# Makefile   Build, test and sign-off targets of scrampkey
# =====================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM     := build/signoff/scrampkey.sim.energy/spec/energy/tt_sample_1

.PHONY: all netlists benches tables test signoff check readout clean

all: netlists benches

# ---------------------------------------------------------------------
# Generated netlists and decks
# ---------------------------------------------------------------------

netlists:
	$(PYTHON) spice/make_array.py

benches:
	$(PYTHON) benches/make_benches.py

tables:
	$(PYTHON) sizing/tables.py build/tables

# ---------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit $$?; done

check: test signoff
	@$(PYTHON) scripts/bench_minutes.py build/signoff
	@echo "== signoff/pending"
	@cat signoff/pending

readout:
	signoff sim signoff/scrampkey.toml energy --corner tt
	$(PYTHON) scripts/key.py $(SIM)/energy.data

clean:
	rm -rf build
