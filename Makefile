# ==========================================================================
# Makefile  build, run and check the lodrift modulator
# ==========================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VIN     ?= 0.35
CORNER  ?= tt

.PHONY: all tables run test check clean

all: tables

# gm/ID and switch tables
tables: build/tables/.done

build/tables/.done: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/tables
	touch $@

# whole modulator on a bridge input, prints the 128-cycle mean
run:
	signoff sim signoff/lodrift.toml dcmean --corner $(CORNER) --at vin=$(VIN) --out build/run

# Python measurement tests
test:
	$(PYTHON) -m pytest -q tests

# everything that CI runs
check: tables test
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
