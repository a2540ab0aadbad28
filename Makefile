# Navrell build and checks

PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

BUILD := build
VVP := $(BUILD)/rtl/cal_search.vvp

.PHONY: all rtl layout venv test signoff check typ clean

all: rtl layout

# search logic for d_cosim
rtl: $(VVP)

$(VVP): rtl/cal_search.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# drawn core, GDS under build/layout
layout:
	$(KLAYOUT_PYTHON) layout/core.py

venv: .venv/bin/python

.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# unit tests of the measurement and design code
test: venv
	$(PYTHON) -m pytest -q tests

# typical calibration, printed
typ: rtl venv
	$(SIGNOFF) sim signoff/navrell.toml calibrate --corner typ --samples 0

signoff: rtl layout venv
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run signoff/navrell.toml

check: rtl test signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
