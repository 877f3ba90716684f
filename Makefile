# PALCAP build and test

SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON_EXE ?= python3

# Each whole-macro ngspice run holds about 2.6 GB, so the job count is set by free memory as well as cores
JOBS ?= $(shell awk -v cores=$$(nproc) '/MemAvailable/ {jobs = int($$2 / 3200000); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs}' /proc/meminfo)

.PHONY: all rtl decks cells layout demo test checks own-tests logic signoff pending capcompare crossings clean

all: rtl decks cells layout

rtl:
	scripts/build_rtl.sh

# draw the bitcell, the plain cell and the array into build/gds
layout:
	$(PYTHON_EXE) scripts/draw_array.py

# check that the committed decks match their generator
decks:
	python3 scripts/gen_benches.py --check

# check that the committed delay line and decoder match their generator
cells:
	python3 scripts/gen_cells.py --check

demo: rtl decks cells layout
	scripts/demo.sh $(CORNER)

own-tests: rtl decks cells
	tests/run_cal_tb.sh
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# run the logic benches, failing unless every case passed
logic: rtl
	scripts/logic_bench.sh | tee /dev/stderr | grep -qx 'failures = 0'

# run every configuration, then fail if any of them failed
signoff: rtl decks cells layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config with $(JOBS) jobs"; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# print the wall and CPU time of the whole test at its end
test:
	@python3 scripts/timed.py $(MAKE) --no-print-directory checks

checks: own-tests signoff pending

# compare the two capacitor connections with the qcrit bench
capcompare: rtl
	scripts/capcompare.sh

# run the short block benches once at each crossing corner, outside CI
crossings: rtl cells
	scripts/crossings.sh

clean:
	rm -rf build
