# Navrell build and checks

PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

BUILD := build
VVP := $(BUILD)/rtl/cal_search.vvp

.PHONY: all rtl layout extract plot curves venv test signoff check typ model logic flow crossings tank-scan mismatch-slow-cold startup model-records per-finger touchstone clean

all: rtl layout

# search logic for d_cosim
rtl: $(VVP)

$(VVP): rtl/cal_search.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# drawn core, GDS under build/layout
layout:
	$(KLAYOUT_PYTHON) layout/core.py

# Magic's netlists of the drawn core, then the same with parallel fingers merged
CORE_CELLS := lna_pair tail_mirror bank_switch
extract: layout venv
	$(SIGNOFF) extract signoff/core.toml $(CORE_CELLS)
	$(PYTHON) layout/merge.py $(CORE_CELLS:%=build/extracted/%.spice) --out build/merged

# picture of the drawn core for the docs
plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py doc/core_layout.png

# datasheet curves from a signoff run of navrell.toml
RUN ?= build/signoff/navrell/spec
LABEL ?= signoff run in $(RUN)
curves: venv
	$(PYTHON) doc/curves.py $(RUN) --out doc --label "$(LABEL)"

venv: .venv/bin/python

.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# unit tests of the measurement and design code
test: venv
	$(PYTHON) -m pytest -q tests

# typical calibration, printed
typ: rtl extract
	$(SIGNOFF) sim signoff/navrell.toml calibrate --corner typ --samples 0

# model fitted at typical, printed
model: extract
	$(SIGNOFF) sim signoff/navrell.toml model_fit --corner typ --samples 0

# search logic bench and reset test
logic: venv
	$(SIGNOFF) sim signoff/navrell.toml logic --corner typ

# route the search logic through the stock OpenROAD flow
flow: venv
	$(SIGNOFF) sim signoff/navrell.toml flow --corner typ

signoff: rtl extract
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run signoff/navrell.toml

check: rtl test signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# records outside CI, each written to build/signoff/NAME and kept in doc/records.rst
crossings: rtl extract
	$(SIGNOFF) run records/crossings.toml --only spec

tank-scan: rtl extract
	for corner in typ slow_hot slow_cold fast_cold; do \
		$(SIGNOFF) sim records/tank_scan.toml tank_scan --corner $$corner --samples 0 || exit 1; \
	done

mismatch-slow-cold: rtl extract
	$(SIGNOFF) run records/mismatch_slow_cold.toml --only spec

startup: rtl extract
	$(SIGNOFF) run records/startup.toml --only spec

per-finger: rtl extract
	$(SIGNOFF) run records/per_finger.toml --only spec

model-records: extract
	for corner in typ slow_hot slow_cold fast_cold typ_cold typ_hot; do \
		$(SIGNOFF) sim records/model.toml model_records --corner $$corner --samples 0 || exit 1; \
	done

# four-port S-parameters at CORNER, calibrated there or at CODE, to build/touchstone
CORNER ?= typ
CODE ?=
touchstone: rtl extract
	NAVRELL_CODE=$(CODE) $(SIGNOFF) sim records/touchstone.toml touchstone --corner $(CORNER) --samples 0 --out build/signoff/touchstone_$(CORNER)

clean:
	rm -rf $(BUILD)
