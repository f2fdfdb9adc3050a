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
# signoff takes 64 runs at a time on the 8 cores: the runs are single-threaded, and it starts them
# in the order of the rows, so the 0.7 V whole-macro run, whose row is last, starts only when the
# short runs ahead of it are nearly done, and CI ends about one whole-macro run after that. While
# signoff runs, the ngspice runs of the whole-macro decks (macro, powerdown) under this folder are
# set to nice 19, so that the short runs drain on all cores; the whole-macro runs then share the
# cores among themselves. Only processes that this target started are touched.
SIGNOFF_JOBS ?= 64
WHOLE_MACRO_RUNS := ngspice -b $(CURDIR)/build/signoff/[^ ]*/spec/(macro|powerdown)/
signoff:
	@( while :; do \
	    for pid in $$(pgrep -f '$(WHOLE_MACRO_RUNS)'); do renice -n 19 -p $$pid >/dev/null 2>&1; done; \
	    sleep 10; done ) & watcher=$$!; trap 'kill $$watcher 2>/dev/null' EXIT; \
	status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff
