# ==========================================================================
# Makefile  build, run and check the lodrift modulator
# ==========================================================================

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(CONFIGS))
VIN     ?= 0.35
CORNER  ?= tt

.PHONY: all tables gds plots run cal_rtl flow crossings test check clean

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

# datasheet pictures and performance table from a sign-off run, outside CI
RUN    ?= build/signoff/lodrift/spec
SOURCE ?= the sign-off run in $(RUN)

plots: gds
	$(KLAYOUT_PYTHON) tools/layout_png.py build/gds/ota1.gds doc/ota1_layout.png
	$(PYTHON) tools/plots.py --run $(RUN) --seed 1 --out doc
	$(PYTHON) tools/datasheet_rows.py $(RUN)/table.md --source "$(SOURCE)"

# whole modulator on a bridge input against the model, and the model's
# spectrum of a -6 dBFS tone
run: tables gds
	signoff sim signoff/lodrift.toml dcmean --corner $(CORNER) --at vin=$(VIN) --out build/run
	signoff sim signoff/lodrift.toml model_sndr --corner $(CORNER) --samples 0 --out build/run_model
	$(PYTHON) tools/plots.py --only spectrum --record build/run_model/spec/model_sndr/$(CORNER)/sndr.rec --out build/run

# shortest bench of each block at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_nominal,ff_hot_low_supply,ff_cold_high_passives,ss_cold_low_passives
SHORTEST  := phases switch cmp_threshold stab_ota1 settle noise_ota1 stab_ota2 offset_ota2 stab_sum trimdac trim_reach

crossings: tables gds
	signoff sim signoff/crossings.toml $(SHORTEST) --corner $(CROSSINGS) --samples 0 --out build/crossings -j 4 \
	  > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# calibration engine benches in Icarus, on the design values
cal_rtl:
	mkdir -p build/cal_rtl
	SIGNOFF_DIR=build/cal_rtl $(PYTHON) benches/cal_rtl.py

# calibration engine through the stock ORFS flow
flow:
	$(PYTHON) benches/cal_flow.py --out build/flow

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
