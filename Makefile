# PALCAP build and test

SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON_EXE ?= python3

# Each whole-macro ngspice run holds about 2.6 GB, so the job count is set by free memory as well as cores
JOBS ?= $(shell awk -v cores=$$(nproc) '/MemAvailable/ {jobs = int($$2 / 3200000); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs}' /proc/meminfo)

.PHONY: all rtl decks cells layout demo test checks own-tests logic signoff pending capcompare crossings flow sweep plots clean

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
	tests/run_reset_tb.sh rtl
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

# run the model over supply and temperature at each process corner, outside CI
sweep: rtl decks cells layout
	scripts/sweep.sh build/sweep

# place and route the calibration logic and test its netlist
flow:
	scripts/flow.sh build/flow

clean:
	rm -rf build

# Datasheet plots, outside CI
# matplotlib lives in its own environment under build, so CI never needs it.
PLOTS := build/plots
PLOT_PYTHON := build/venv/bin/python
PLOT_CORNERS := tt ss ff sf fs
READ_TITLE ?= Read cycle
LOCK_TITLE ?= Lock code after calibration

.PHONY: plots plots-read plots-lock

$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install matplotlib numpy

# run the plot benches, then plot them into doc
# A run that misses a row still prints its figures, so only the plot step judges a run.
plots: layout $(PLOT_PYTHON)
	rm -rf $(PLOTS)
	mkdir -p $(PLOTS)
	@echo "plots: butterfly at tt, 1.8 V and 27 C, and at 1.45 V, -40 and 85 C"
	signoff sim tests/plots.toml plot_butterfly --corner tt --out $(PLOTS)/butterfly_tt
	signoff sim tests/plots.toml plot_butterfly --corner tt --at vdd=1.45 --at temp=-40,85 --out $(PLOTS)/butterfly_1v45
	@echo "plots: qcrit_ratio and qcrit at $(PLOT_CORNERS), two at a time"
	for corner in $(PLOT_CORNERS); do echo "ratio qcrit_ratio $$corner"; echo "qcrit qcrit $$corner"; done | \
	  xargs -n 3 -P 2 sh -c 'signoff sim signoff/palcap.toml "$$1" --corner "$$2" --out $(PLOTS)/$$0_$$2 > $(PLOTS)/$$0_$$2.log 2>&1; \
	    echo "plots: $$1 at $$2 ended with status $$?"; grep -v "^Not a sign-off" $(PLOTS)/$$0_$$2.log; true'
	$(PLOT_PYTHON) scripts/plots.py butterfly $(PLOTS)/butterfly_tt $(PLOTS)/butterfly_1v45 --out doc/palcap_butterfly.png
	$(PLOT_PYTHON) scripts/plots.py qcrit --ratio $(foreach corner,$(PLOT_CORNERS),$(PLOTS)/ratio_$(corner)) \
	  --qcrit $(foreach corner,$(PLOT_CORNERS),$(PLOTS)/qcrit_$(corner)) --out doc/palcap_qcrit.png
	klayout -zz -r scripts/plot_layout.py
	klayout -zz -r scripts/plot_layout.py -rd gds=build/gds/palcap_array.gds -rd png=doc/palcap_array_layout.png \
	  -rd text=false -rd size=450x600
	@echo "plots: stand-in read cycle and made-up lock codes, into $(PLOTS) only"
	signoff sim tests/plots.toml plot_read_sample --corner tt --out $(PLOTS)/read_sample
	$(PLOT_PYTHON) scripts/plots.py read $(PLOTS)/read_sample/spec/plot_read_sample/tt/read_cycle.txt \
	  --title "Stand-in read cycle, not a circuit result" --out $(PLOTS)/read_sample.png
	$(PLOT_PYTHON) scripts/plots.py lock tests/cases/plot_lock --title "Lock code, made-up test input" \
	  --out $(PLOTS)/lock_case.png

# plot a read cycle from a wrdata file, READ_WAVE=FILE
plots-read: $(PLOT_PYTHON)
	@test -n "$(READ_WAVE)" || { echo "plots-read: set READ_WAVE to a wrdata file of one read cycle" >&2; exit 1; }
	$(PLOT_PYTHON) scripts/plots.py read "$(READ_WAVE)" --last-read --title "$(READ_TITLE)" --out doc/palcap_read.png

# plot the lock codes of a signoff output folder, LOCK_RUN=DIR
plots-lock: $(PLOT_PYTHON)
	@test -n "$(LOCK_RUN)" || { echo "plots-lock: set LOCK_RUN to a signoff output folder" >&2; exit 1; }
	$(PLOT_PYTHON) scripts/plots.py lock "$(LOCK_RUN)" --title "$(LOCK_TITLE)" --out doc/palcap_lock.png
