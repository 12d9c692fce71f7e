# ==========================================================================
# Makefile  build, run and check the lodrift modulator
# ==========================================================================

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(CONFIGS))
VIN     ?= 0.35
CORNER  ?= tt

.PHONY: all tables gds plots run crossings test check clean

all: tables gds

# gm/ID and switch tables
tables: build/tables/.done

build/tables/.done: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/tables
	touch $@

# ota1 core layout
gds: build/gds/ota1.gds

build/gds/ota1.gds: layout/ota1.py circuits/ota1.spice
	$(PYTHON) layout/ota1.py $@

# layout picture for the datasheet, outside CI
plots: gds
	$(KLAYOUT_PYTHON) tools/layout_png.py build/gds/ota1.gds doc/ota1_layout.png

# whole modulator on a bridge input, prints the 128-cycle mean
run:
	signoff sim signoff/lodrift.toml dcmean --corner $(CORNER) --at vin=$(VIN) --out build/run

# shortest bench of each block at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_nominal,ff_hot_low_supply,ff_cold_high_passives,ss_cold_low_passives
SHORTEST  := phases switch cmp_threshold stab_ota1 settle noise_ota1 stab_ota2 offset_ota2 stab_sum trimdac trim_reach

crossings: tables gds
	signoff sim signoff/crossings.toml $(SHORTEST) --corner $(CROSSINGS) --samples 0 --out build/crossings -j 4 \
	  > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# Python measurement tests
test:
	$(PYTHON) -m pytest -q tests

# everything that CI runs
check: tables gds test
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
