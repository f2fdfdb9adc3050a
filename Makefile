# crossvt7 benches and tests
SHELL := /bin/bash
CONFIG := signoff/crossvt7.toml
CORNER ?= tt
BENCHES := macro powerdown column_read sense_offset cell_write
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: sim test netlists pytest layout rules signoff crossings $(BENCHES)

# macro bench at typical and 0.8 V alone, figures printed
sim:
	signoff sim $(CONFIG) macro --corner tt --at vdd=0.8 --samples 0

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# the crossings of the ranges, nominal: process against supply and temperature
CROSSINGS := ss_cold:0.75:70 ff_hot:0.9:0 sf_cold:0.9:70 fs_hot:0.9:0
CROSS_BENCHES := cell_write column_read sense_offset

crossings:
	@for cross in $(CROSSINGS); do IFS=: read corner vdd temp <<< "$$cross"; \
	  for bench in $(CROSS_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --at vdd=$$vdd --at temp=$$temp --samples 0 \
	      --out build/crossings/$$bench-$$corner || exit 1; \
	  done; done

netlists:
	$(PYTHON) spice/gen_netlists.py
	$(PYTHON) benches/gen_benches.py

# the column's GDS, built from its script and never committed
layout:
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/column.py build/layout/column.gds

# our own measurement of LU.b and the wide-metal spacing, beside the kit's DRC
rules: layout
	$(KLAYOUT_PYTHON) layout/kit_rules.py build/layout/column.gds

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: layout
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest layout rules signoff
