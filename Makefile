BUILD := build
RTL_SIM := $(BUILD)/rtl/lna_trim

.PHONY: all rtl test clean comparator-mismatch

all: rtl

rtl: $(RTL_SIM)

$(RTL_SIM): rtl/lna_trim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

test: rtl
	python3 -m pytest -q tests

comparator-mismatch:
	python3 benches/comparator_mismatch.py

clean:
	rm -rf $(BUILD)
