# crossvt7 benches and tests
CONFIG := signoff/crossvt7.toml
CORNER ?= tt
BENCHES := macro powerdown column_read sense_offset cell_write
PYTHON ?= python3

.PHONY: sim test netlists pytest signoff $(BENCHES)

# macro bench at typical, figures printed
sim: macro

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

netlists:
	$(PYTHON) spice/gen_netlists.py
	$(PYTHON) benches/gen_benches.py

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
# signoff takes 64 runs at a time on the 8 cores: the runs are single-threaded, and the long
# whole-macro runs, which come last in row order at 0.7 V, then start before the short runs are done.
SIGNOFF_JOBS ?= 64
signoff:
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff
