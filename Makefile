CONFIG := signoff/lemixtrim.toml
AUTOTRIM := signoff/autotrim.toml
CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/lemixtrim.limits.toml | head -3)
CORNER ?= tt
TEMP ?=
SEED ?= 1
PYTHON ?= python3
DEPS := build/deps.stamp
BLOCKS := core bias dac comp
GDS := $(BLOCKS:%=build/lemixtrim_%.gds) build/lemixtrim.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: deps arguments signoff-blocks signoff-macro signoff-autotrim sim op trim trim-all drift noise noise-check model \
	crossings dac gds lef source-drain layout layout-png test signoff schematic datasheet datasheet-check im2 check pending \
	autotrim autotrim-all sar sar-flow

# pinned python packages, installed once for every target that runs python
deps: $(DEPS)

$(DEPS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

# the arguments are checked before any block is drawn
arguments:
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || { echo "make: unknown CORNER '$(CORNER)', use one of: $(CORNERS)" >&2; exit 2; }
	@[ -z "$(TEMP)" ] || echo "$(TEMP)" | grep -Eq '^-?[0-9]+(\.[0-9]+)?$$' || { echo "make: TEMP must be a number in C, not '$(TEMP)'" >&2; exit 2; }
	@echo "$(SEED)" | grep -Eq '^[1-9][0-9]*$$' || { echo "make: SEED must be a whole number from 1 up, not '$(SEED)'" >&2; exit 2; }

# every target that simulates a drawn block draws it first
sim: arguments $(GDS)
	signoff sim $(CONFIG) mixer --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) --out build/sim-$(CORNER)

trim: arguments $(GDS)
	$(PYTHON) -m lemixtrim.trim_runs one --seed '$(SEED)'

trim-all: $(GDS)
	$(PYTHON) -m lemixtrim.trim_runs all

# one on-chip trim, the controller's rtl in d_cosim, at the corner's own supply and temperature
autotrim: arguments $(GDS)
	signoff sim $(AUTOTRIM) autotrim --corner $(CORNER) --out build/autotrim-$(CORNER)

# 30 on-chip trims at tt outside ci, every result recorded with its failures
autotrim-all: $(GDS)
	$(PYTHON) -m lemixtrim.autotrim_runs --results results/autotrim_all.csv

# the trim controller: its self-checking bench and reset test in icarus, and the stock flow
sar: $(DEPS)
	$(PYTHON) -m lemixtrim.sar_bench --out build/sar
	$(PYTHON) -m lemixtrim.sar_reset --out build/sar-reset

sar-flow: $(DEPS)
	$(PYTHON) -m lemixtrim.sar_flow --out build/sar-flow

drift noise op model: arguments $(GDS)
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out build/$@-$(CORNER)

dac: $(GDS)
	@set -e; for corner in $(CORNERS); do \
		signoff sim $(CONFIG) dac --corner $$corner --out build/dac-$$corner | grep '^dac'; done
	signoff sim $(CONFIG) dac --corner tt --samples 40 --out build/dac-mismatch | grep '^dac tt mismatch'

# two-tone im2 on the extracted core with a known load imbalance, run once outside ci
im2: gds
	signoff sim im2/lemixtrim_im2.toml im2 --corner tt --out build/im2

# the injected-noise check of the noise method, run once outside ci
noise-check: $(GDS)
	signoff run noisecheck/lemixtrim_noisecheck.toml --out build/noise-check

crossings: $(GDS)
	signoff run crossings/lemixtrim_crossings.toml --out build/crossings

build/lemixtrim_core.gds: layout/core.py $(wildcard layout/row_*.py) layout/parts.py $(DEPS)
	$(PYTHON) layout/core.py $@

build/lemixtrim_%.gds: layout/%.py layout/parts.py $(DEPS)
	$(PYTHON) layout/$*.py $@

# the whole macro over its four blocks
build/lemixtrim.gds: layout/macro.py layout/parts.py $(BLOCKS:%=build/lemixtrim_%.gds) $(DEPS)
	$(PYTHON) layout/macro.py $@

# the macro's abstract, written by magic from the gds: pins, and the rest as obstructions
build/lemixtrim.lef: build/lemixtrim.gds layout/lef.tcl
	cd build && magic -dnull -noconsole -rcfile $(MAGICRC) ../layout/lef.tcl > lef.log 2>&1 \
		|| { tail -20 lef.log >&2; exit 1; }
	@test -s $@ || { echo "make: magic wrote no $@" >&2; exit 1; }

lef: build/lemixtrim.lef

# always redrawn, so a patched script in a fault's copy reaches its gds
gds: $(DEPS)
	$(PYTHON) layout/core.py build/lemixtrim_core.gds
	$(PYTHON) layout/bias.py build/lemixtrim_bias.gds
	$(PYTHON) layout/dac.py build/lemixtrim_dac.gds
	$(PYTHON) layout/comp.py build/lemixtrim_comp.gds
	$(PYTHON) layout/macro.py build/lemixtrim.gds
	$(MAKE) --no-print-directory -B build/lemixtrim.lef

# the kit's poly.7 on every drawn gate, which signoff's drc deck does not hold
source-drain: $(GDS)
	$(PYTHON) layout/source_drain.py build/source-drain $(GDS)

# every configuration of kind analog: drc, lvs, extraction and the block's own bench
layout: gds
	@set -e; for config in $$(grep -l '^kind = "analog"' signoff/*.toml); do \
		echo "== signoff run $$config"; signoff run $$config; done

layout-png: gds
	@set -e; for block in $(BLOCKS); do \
		$(PYTHON) layout/picture.py build/lemixtrim_$$block.gds doc/layout_$$block.png; done
	$(PYTHON) layout/picture.py build/lemixtrim.gds doc/layout_macro.png

# the schematic column of the datasheet, outside ci: every bench again on the blocks'
# schematics, written into the committed record that the datasheet reads
schematic: $(GDS)
	$(PYTHON) -m lemixtrim.schematic_record --take --sources build/schematic-sources.txt
	signoff sim $(CONFIG) mixer op trim drift noise dac model --schematic --out build/schematic
	$(PYTHON) -m lemixtrim.schematic_record --sources build/schematic-sources.txt --run build/schematic --out results/schematic.csv

# written from the reports of the last signoff runs, never from typed figures; a report,
# record, abstract or picture that it reads is made first only where it is missing
DATASHEET_PICTURES := $(foreach part,macro $(BLOCKS),doc/layout_$(part).png)
DATASHEET_INPUTS := $(foreach run,lemixtrim core bias dac comp macro autotrim,build/signoff/$(run)/report.json) \
	build/lemixtrim.lef results/trim_all.csv results/schematic.csv $(DATASHEET_PICTURES)

datasheet: $(DEPS) $(filter-out $(wildcard $(DATASHEET_INPUTS)),$(DATASHEET_INPUTS))
	$(PYTHON) -m lemixtrim.datasheet --build build --out doc

build/signoff/%/report.json: $(GDS)
	signoff run signoff/$*.toml

build/signoff/macro/report.json: build/lemixtrim.lef

results/trim_all.csv:
	$(MAKE) --no-print-directory trim-all

results/schematic.csv:
	$(MAKE) --no-print-directory schematic

$(DATASHEET_PICTURES) &:
	$(MAKE) --no-print-directory layout-png

datasheet-check: $(DEPS)
	$(PYTHON) -m lemixtrim.datasheet --build build --out build/datasheet-check --no-plots
	diff -u doc/datasheet.md build/datasheet-check/datasheet.md

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: gds
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "== signoff run -v $$config"; signoff run -v $$config; done

# the drawn blocks' own configurations, apart from the whole macro's and the on-chip trim's
signoff-blocks:
	@set -e; for config in $$(ls signoff/*.toml | grep -v -e '\.limits\.toml$$' -e '^$(CONFIG)$$' -e '^$(AUTOTRIM)$$'); do \
		echo "== signoff run -v $$config"; signoff run -v $$config; done

# at a lower priority, so that the macro's rows and faults, the longest chain of make check,
# take the cores that they can use and the on-chip trim's runs fill the rest
signoff-autotrim:
	@echo "== signoff run -v $(AUTOTRIM)"; nice -n 10 signoff run -v $(AUTOTRIM)

signoff-macro:
	@echo "== signoff run -v $(CONFIG)"; signoff run -v $(CONFIG)

pending:
	@echo "== signoff/pending"; cat signoff/pending

# the on-chip trim's long runs start first; the macro's run leaves cores idle while its last long
# runs finish, so the blocks' runs share the machine with it; each keeps its output together
check: test gds
	$(MAKE) --no-print-directory source-drain
	$(MAKE) --no-print-directory -j3 -O signoff-autotrim signoff-macro signoff-blocks
	$(MAKE) --no-print-directory datasheet-check pending
