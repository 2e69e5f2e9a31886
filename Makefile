SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# a block is drawn once it has its own configuration
DRAWN := $(filter-out huisarcal,$(basename $(notdir $(CONFIGS))))
KLAYOUT_KIT := KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout

.PHONY: all tables size build layout layout-png extract rtl-test measure-test demo demo-model model-params signoff test \
	crossed full-calibration comparator-offset model-mc model-dnl model-mc-modes preamp-sizing model-front-end plots clean

all: build

tables:
	$(PYTHON) design/tables.py

size: tables
	@set -e; for f in design/size_*.py; do echo "== $$f"; $(PYTHON) $$f; done

build:
	bash rtl/build.sh so

# the drawn blocks, each with its own configuration signoff/BLOCK.toml: kit pcells, then the block's
# gdstk script layout/BLOCK.py
layout:
	@set -e; for b in $(DRAWN); do \
	  rm -f build/layout/$$b.gds build/layout/pcells_$$b.gds; \
	  $(KLAYOUT_KIT) klayout -zz -rd cell=$$b -r layout/pcells.py; \
	  $(PYTHON) layout/$$b.py; done

layout-png: layout
	@set -e; for b in $(DRAWN); do $(KLAYOUT_KIT) klayout -zz -rd cell=$$b -r layout/png.py; done

rtl-test:
	bash rtl/build.sh tb

measure-test:
	$(PYTHON) -m pytest -q tests

# the extracted blocks with their fingers merged (build/merged/BLOCK.spice), which every configuration
# simulates, so they are written before any signoff run. Magic's own netlist comes from a copy of the
# block's configuration without its extracted key, since with it signoff extract returns the merged one.
extract: layout
	@set -e; mkdir -p build/extract; for b in $(DRAWN); do \
	  sed '/^extracted = /d' signoff/$$b.toml > build/extract/$$b.toml; \
	  signoff extract build/extract/$$b.toml $$b; \
	  $(PYTHON) layout/merge.py build/extracted/$$b.spice build/merged/$$b.spice; done

demo: build extract
	$(PYTHON) benches/converter.py converter --demo

demo-model:
	$(PYTHON) benches/model.py --demo --params model/typical.txt --sine

# the controller bench's parameters
model-params: extract
	$(PYTHON) model/params.py model/typical.txt --demo --extracted build/merged/cdac.spice

signoff: build extract
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: size build layout measure-test signoff

# outside CI
crossed: extract
	$(PYTHON) benches/crossed.py

full-calibration: build extract
	set -o pipefail; $(PYTHON) benches/converter.py full --demo --extracted build/merged/cdac.spice \
	  | $(PYTHON) runs/record.py full_calibration "make full-calibration" > runs/full_calibration.md

model-mc: extract
	$(PYTHON) model/mc.py --jobs 6 > runs/model_mc.md

# 30 mismatch seeds of the comparator (extracted once drawn) with the bias block, a few minutes
comparator-offset: extract
	set -o pipefail; $(PYTHON) model/mc.py --offset-only --jobs 4 > runs/comparator_offset.md.new
	mv runs/comparator_offset.md.new runs/comparator_offset.md

model-dnl:
	$(PYTHON) model/dnl.py --jobs 4 > runs/model_dnl.md

# the modes' spread on fewer seeds than model-mc, which takes 2 to 3 hours on 6 workers with the modes
model-mc-modes: extract
	$(PYTHON) model/mc.py --jobs 4 --modes-only --mode-seeds 20 --dnl-seeds 3 > runs/model_mc_modes.md

# every comparator sizing of design/preamp in its own copy, about 8 core-hours; the record is written
# even when a step fails, and the target fails after it. Finished runs are kept, so after a change to the
# project run `design/preamp/compare.py run --fresh --benches comparator_noise` first to copy it again.
preamp-sizing:
	@status=0; \
	$(PYTHON) design/preamp/compare.py run --benches comparator_noise,comparator_delay,converter,model \
	  --corners tt,ss_cold,ff_hot -j 4 || status=1; \
	$(PYTHON) design/preamp/compare.py run --kept --benches calibration --corners tt --samples 8 -j 4 || status=1; \
	$(PYTHON) design/preamp/compare.py offset --kept --seeds 30 -j 4 || status=1; \
	$(PYTHON) design/preamp/compare.py report --out runs/preamp_sizing.md && exit $$status

# the model's walk against the transistors' for the front end measured over several steps, about 10 minutes
# of a core for each comparator
model-front-end: extract
	$(PYTHON) model/front_end_study.py --comparator base=design/preamp/comparator_base.spice \
	  --comparator t80n=circuits/comparator.spice --comparator t120=design/preamp/comparator_t120.spice \
	  --jobs 3 > runs/model_front_end.md

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
