SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT_KIT := KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout

.PHONY: all tables size build layout layout-png rtl-test measure-test demo signoff test crossed clean

all: build

tables:
	$(PYTHON) design/tables.py

size: tables
	@set -e; for f in design/size_*.py; do echo "== $$f"; $(PYTHON) $$f; done

build:
	bash rtl/build.sh so

# the drawn core: kit pcells, then the gdstk script
layout:
	rm -f build/layout/cdac.gds build/layout/pcells.gds
	$(KLAYOUT_KIT) klayout -zz -r layout/pcells.py
	$(PYTHON) layout/cdac.py

layout-png: layout
	$(KLAYOUT_KIT) klayout -zz -r layout/png.py

rtl-test:
	bash rtl/build.sh tb

measure-test:
	$(PYTHON) -m pytest -q tests

demo: build
	$(PYTHON) benches/converter.py converter --demo

signoff: build layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: size build layout rtl-test measure-test signoff

# outside CI
crossed: layout
	$(PYTHON) benches/crossed.py

clean:
	rm -rf build
