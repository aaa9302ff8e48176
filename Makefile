# =====================================================================
# Makefile   Build, test and sign-off targets of scrampkey
# =====================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM     := build/signoff/scrampkey.sim.energy/spec/energy/tt_sample_1

CHECKS  := signoff sim benches/checks/checks.toml
ARRAY   := build/signoff/scrampkey-checks.sim.array_powerup
KEYS    := build/key-reliability
JOBS    ?= 2

.PHONY: all netlists benches gds tables test signoff check readout clean \
        board-ramp energy-slow ramp-200 offset-planted offset-complement coupling-sensitivity \
        offset-neighbours array-powerup key-reliability done-crossings

all: netlists benches gds

# ---------------------------------------------------------------------
# Generated netlists and decks
# ---------------------------------------------------------------------

netlists:
	$(PYTHON) spice/make_array.py

benches:
	$(PYTHON) benches/make_benches.py

# ---------------------------------------------------------------------
# Drawn core, built and never committed
# ---------------------------------------------------------------------

gds: build/gds/core.gds

build/gds/core.gds: layout/core.py layout/array.py layout/header.py
	@mkdir -p $(@D)
	$(PYTHON) layout/core.py $@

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

# ---------------------------------------------------------------------
# Recorded runs outside CI
# ---------------------------------------------------------------------

board-ramp:
	$(CHECKS) board_ramp --corner tt

energy-slow:
	$(CHECKS) energy_slow --corner tt --samples 2

ramp-200: gds
	$(CHECKS) ramp_200 --corner tt,ss_cold,ss_hot -j 2

offset-planted: gds
	$(CHECKS) offset_base --corner tt
	$(CHECKS) offset_planted --corner tt

offset-complement: gds
	$(CHECKS) offset_base --corner tt
	$(CHECKS) offset_complement --corner tt

offset-neighbours: gds
	@for bench in offset_seeded offset_neighbours_plus offset_neighbours_minus; do \
	    for corner in tt ss_cold; do \
	        $(CHECKS) $$bench --corner $$corner --at ramp_ns=20,200 || exit $$?; \
	    done; \
	done

coupling-sensitivity:
	$(CHECKS) offset_base --corner tt --schematic
	$(CHECKS) offset_couple_10 --corner tt --schematic
	$(CHECKS) offset_couple_100 --corner tt --schematic

# The samples run two at a time, because signoff otherwise takes every core.
array-powerup: gds
	$(CHECKS) array_powerup --corner tt --samples 16 -j 2
	$(PYTHON) scripts/array_stats.py $(ARRAY) --samples 16

# Enrolment at 27 C and 1.8 V, then the corners of the temperature and
# supply range. --at keeps each sample's mismatch, so the keys of one
# sample are those of one chip.
key-reliability: gds
	$(CHECKS) array_powerup --corner tt --samples 16 -j $(JOBS) --at temp=27 --at vdd=1.8 --out $(KEYS)/enrol
	$(CHECKS) array_powerup --corner tt --samples 16 -j $(JOBS) --at temp=-20,85 --at vdd=1.6,1.95 --out $(KEYS)/range
	$(PYTHON) scripts/key_reliability.py $(KEYS)/enrol $(KEYS)/range --samples 16

# DONE at every crossing of tt, ss and ff with 1.6 and 1.95 V, -20 and
# 85 C and low and high passives: the extracted core's ramp at islew 1,
# the header block at each crossing, 40 mismatch samples of it with slow
# PMOS at 1.6 V, and 40 at the 20 ns end (islew 3) at 1.95 V, -20 C.
DONEX    := signoff sim benches/checks/done_crossings.toml
DONEOUT  := build/done-crossings
CROSSED  := $(shell sed -n 's/^name = "\([a-z]*_1v[0-9]*_[a-z]*_[a-z]*\)"/\1/p' benches/checks/done_crossings.toml | paste -sd,)

done-crossings: gds
	$(DONEX) ramp --corner $(CROSSED) -j $(JOBS) --out $(DONEOUT)/ramp
	$(DONEX) header_tb --corner $(CROSSED) -j $(JOBS) --out $(DONEOUT)/header
	$(DONEX) header_tb --corner ss_1v6_cold_low,ss_1v6_cold_high,ss_1v6_hot_low,ss_1v6_hot_high \
	    --samples 40 -j $(JOBS) --out $(DONEOUT)/slow
	$(DONEX) header_tb --corner ff_1v95_cold_low,ff_1v95_cold_high,tt_1v95_cold_low \
	    --samples 40 --at islew=3 -j $(JOBS) --out $(DONEOUT)/fast

clean:
	rm -rf build
