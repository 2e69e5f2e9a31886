# huisarcal: build, size, test and sign off.
#   make demo   the converter at typical: sweep, calibration walk and 16 conversions on transistors
#   make test   everything CI runs: tables, sizing, controller build, the drawn core, the controller
#               testbench, the measures' tests, then `signoff run` on each configuration in signoff/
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

signoff: build layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: size build layout rtl-test measure-test signoff

# crossed corners, outside CI
.PHONY: crossed
crossed:
	$(PYTHON) benches/crossed.py

clean:
	rm -rf build

.PHONY: layout layout-png
KLAYOUT_KIT := KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout

layout:
	rm -f build/layout/cdac.gds build/layout/pcells.gds
	$(KLAYOUT_KIT) klayout -zz -r layout/pcells.py
	$(PYTHON) layout/cdac.py

layout-png: layout
	$(KLAYOUT_KIT) klayout -zz -r layout/png.py
