# huisarcal: build, size, test and sign off.
#   make demo   the converter at typical: sweep, calibration walk and 16 conversions on transistors
#   make test   everything CI runs: tables, sizing, controller build and testbench, the measures'
#               tests, then `signoff run` on each configuration in signoff/
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables size build rtl-test measure-test demo signoff test clean

all: build

tables:
	$(PYTHON) design/tables.py

size: tables
	@set -e; for f in design/size_*.py; do echo "== $$f"; $(PYTHON) $$f; done

build:
	bash rtl/build.sh so

rtl-test:
	bash rtl/build.sh tb

measure-test:
	$(PYTHON) -m pytest -q tests

demo: build
	$(PYTHON) benches/converter.py converter --demo

signoff: build
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: size build rtl-test measure-test signoff

clean:
	rm -rf build
