BUILD := build
RTL_SIM := $(BUILD)/rtl/lna_trim
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

.PHONY: all rtl venv test clean layout layout-check extract layout-png

all: rtl venv

rtl: $(RTL_SIM)

$(RTL_SIM): rtl/lna_trim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# the system python may refuse pip (externally managed), so the project's packages live in a venv
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

layout: venv
	$(PYTHON) -m layout.lna_core

test: rtl venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
