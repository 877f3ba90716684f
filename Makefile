# PALCAP build and test

SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all rtl decks demo test own-tests signoff pending capcompare clean

all: rtl decks

rtl:
	scripts/build_rtl.sh

# check that the committed decks match their generator
decks:
	python3 scripts/gen_benches.py --check

demo: rtl decks
	signoff sim signoff/palcap.toml macro --corner $(CORNER) --out build/signoff/demo

own-tests: rtl decks
	tests/run_cal_tb.sh
	python3 -m unittest discover -s tests -p 'test_*.py' -v

signoff: rtl decks
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $$(nproc) || exit 1; \
	done

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

test: own-tests signoff pending

# compare the two capacitor connections with the qcrit bench
capcompare: rtl
	scripts/capcompare.sh

clean:
	rm -rf build
