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

layout-check: layout
	$(PYTHON) -m layout.rule_check $(BUILD)/gds/lna_core.gds --top lna_core

# the extracted dummies take the model's default self-heating, which gives NaN at zero dissipation
extract: layout
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) -m layout.quiet_dummies $(BUILD)/extracted/lna_core.spice $(BUILD)/extracted/lna_core_quiet.spice

layout-png: layout
	$(PYTHON) -m layout.picture

test: rtl venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
