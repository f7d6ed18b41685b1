CONFIG := signoff/lemixtrim.toml
CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/lemixtrim.limits.toml | head -3)
CORNER ?= tt
TEMP ?=
SEED ?= 1
PYTHON ?= python3

.PHONY: sim trim trim-all drift noise crossings dac test signoff check pending

sim:
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || { echo "make sim: unknown CORNER '$(CORNER)', use one of: $(CORNERS)" >&2; exit 2; }
	@[ -z "$(TEMP)" ] || echo "$(TEMP)" | grep -Eq '^-?[0-9]+(\.[0-9]+)?$$' || { echo "make sim: TEMP must be a number in C, not '$(TEMP)'" >&2; exit 2; }
	signoff sim $(CONFIG) mixer --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) --out build/sim-$(CORNER)

trim:
	$(PYTHON) -m lemixtrim.trim_runs one --seed '$(SEED)'

trim-all:
	$(PYTHON) -m lemixtrim.trim_runs all

drift noise:
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || { echo "make $@: unknown CORNER '$(CORNER)', use one of: $(CORNERS)" >&2; exit 2; }
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out build/$@-$(CORNER)

dac:
	@mkdir -p build; set -e; for deck in dac dac_ss dac_ff dac_mm; do \
		ngspice -b bench/$$deck.sp > build/$$deck.log 2>&1 || { tail build/$$deck.log; exit 1; }; \
		grep '^dac_' build/$$deck.log; done

crossings:
	signoff run crossings/lemixtrim_crossings.toml --out build/crossings

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "== signoff run -v $$config"; signoff run -v $$config; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: test signoff pending
