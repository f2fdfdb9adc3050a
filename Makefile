# crossvt7 benches and tests
CONFIG := signoff/crossvt7.toml
CORNER ?= tt
BENCHES := macro powerdown column_read sense_offset cell_write
PYTHON ?= python3

.PHONY: sim test netlists pytest signoff $(BENCHES)

# macro bench at typical and 0.8 V alone, figures printed
sim:
	signoff sim $(CONFIG) macro --corner tt --at vdd=0.8 --samples 0

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

netlists:
	$(PYTHON) spice/gen_netlists.py
	$(PYTHON) benches/gen_benches.py

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff:
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff
