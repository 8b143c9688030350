# ----------------------------------------------------------------------------
# Makefile    SEAM builds, benches, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/seam.toml

.PHONY: all conversion bench pytest signoff test times clean

# DC conversion at the typical corner, printing the decoded values
all: conversion

conversion:
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt

# one bench at one corner while designing: make bench BENCH=dac1 CORNER=ss_hot
CORNER ?= tt
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

# wall time of every run of the last sign-off
times:
	$(PYTHON) tools/bench_times.py

clean:
	rm -rf build .pytest_cache
