# ==============================================================================================
# Makefile  build, benches and tests
# ==============================================================================================
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/rinboostsram.toml
export TMPDIR ?= /tmp

-include rtl.mk
-include energy.mk
-include layout.mk
-include powerup.mk
-include pd_sweep.mk

.PHONY: all build generated check-generated unit signoff pending test sim tables plots clean

all: build

build: seq-vvp seq-netlist core-gds

# Files generated from scripts and committed: remake them, or check that they are current.
generated:
	$(PYTHON) scripts/gen_core.py > netlist/rbs_core.spice
	$(PYTHON) scripts/gen_stim.py
	$(PYTHON) scripts/gen_model_decks.py

check-generated:
	@tmp=$$(mktemp -d) && \
	$(PYTHON) scripts/gen_core.py > $$tmp/rbs_core.spice && \
	cmp netlist/rbs_core.spice $$tmp/rbs_core.spice && \
	$(PYTHON) scripts/gen_model_decks.py $$tmp && \
	for deck in read_path.spice model_timing.sp model_column.sp model_bitline.sp mismatch_read.sp; do \
	  cmp bench/$$deck $$tmp/$$deck || exit 1; done && \
	cmp tests/cases/mismatch_read_accesses.csv $$tmp/mismatch_read_accesses.csv && \
	cp -r tests/cases $$tmp/cases && $(PYTHON) scripts/gen_stim.py && \
	diff -r $$tmp/cases tests/cases && rm -rf $$tmp && echo "generated files are current"

unit:
	$(PYTHON) -m pytest -q tests

# signoff sim exits non-zero when any row misses at tt, pending or not: the pending list is
# printed after such a run so that each missed row can be checked against it, and the status is
# kept.
sim: build
	@signoff sim $(CONFIG) macro --corner tt; status=$$?; \
	if [ $$status -ne 0 ]; then \
	  echo "make sim: signoff sim exited with $$status; the rows that signoff/pending holds:"; \
	  grep -v '^#' signoff/pending | grep -v '^$$' | cut -d' ' -f1; \
	fi; \
	exit $$status

# Six runs at a time: a whole-macro transient holds 3.2-4 GB, and eight of them would not fit in
# the 24 GB of the machines CI runs on.
signoff: build
	@signoff run -j 6 $(CONFIG); status=$$?; \
	echo "== wall time of each bench run, $(CONFIG) =="; \
	$(PYTHON) scripts/bench_times.py build/signoff/rinboostsram; exit $$status
	signoff run -j 6 signoff/core.toml

pending:
	@echo "== signoff/pending: what is not met yet =="
	@cat signoff/pending

test: build check-generated unit signoff pending

tables:
	$(PYTHON) scripts/sweep_devices.py

# Datasheet plots from the run folders of a whole signoff run (the CI run by default)
PLOT_RUN ?= build/signoff/rinboostsram/spec

plots: core-png
	$(PYTHON) scripts/plots.py $(PLOT_RUN)

clean:
	rm -rf build spec
