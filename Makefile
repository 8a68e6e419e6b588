BUILD := build
RTL_SIM := $(BUILD)/rtl/lna_trim
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

.PHONY: all rtl venv test clean layout layout-check extract layout-png comparator-mismatch logic-power

all: rtl venv extract logic-power

rtl: $(RTL_SIM)

$(RTL_SIM): rtl/lna_trim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# the trim logic's power in each sleep state from the routed block, which the sleep bench reads from its
# committed copy flow/lna_trim_sleep.txt
LOGIC_POWER := $(BUILD)/flow/lna_trim_sleep.txt

logic-power: $(LOGIC_POWER)

$(LOGIC_POWER): rtl/lna_trim.sv benches/flow.sh measure/sleep.py $(wildcard flow/*.mk flow/*.sdc flow/*.sv flow/*.tcl)
	rm -rf $(BUILD)/flow
	bash benches/flow.sh

# the system python may refuse pip (externally managed), so the project's packages live in a venv
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

GDS := $(BUILD)/gds/lna_core.gds
QUIET := $(BUILD)/extracted/lna_core_quiet.spice
WIRED := $(BUILD)/extracted/lna_core_wired.spice

layout: $(GDS)

$(GDS): $(VENV)/ready netlist/lna_core.sp $(wildcard layout/*.py)
	$(PYTHON) -m layout.lna_core

layout-check: layout
	$(PYTHON) -m layout.rule_check $(GDS) --top lna_core

# the extracted dummies take the model's default self-heating, whose thermal limiter can meet NaN at zero dissipation;
# the capacitance-only extraction then gets the drawn base, middle and output paths that the layout script computes
extract: $(WIRED)

$(QUIET): $(GDS) signoff/lna_core.toml
	signoff extract -D extracted_netlist= signoff/lna_core.toml lna_core
	$(PYTHON) -m layout.quiet_dummies $(BUILD)/extracted/lna_core.spice $@

$(WIRED): $(QUIET) netlist/lna_emitter_paths.sp layout/wiring.py
	$(PYTHON) -m layout.wiring $(QUIET) $@

layout-png: layout
	$(PYTHON) -m layout.picture

test: rtl venv
	$(PYTHON) -m pytest -q tests

comparator-mismatch: venv
	$(PYTHON) benches/comparator_mismatch.py

clean:
	rm -rf $(BUILD)

# records outside the sign-off, written under doc/records
comma := ,
space := $(empty) $(empty)
RECORD = $(PYTHON) sweeps/record.py
SWEEPS := sweeps/lna_sweeps.toml
CROSSINGS := crossings/lna_crossings.toml
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_bcs_passives ff_wcs_passives
CROSSING_BENCHES := core_rf bias_dc bias_loop comparator level trim
# run folders of the compression and two-tone records
SWEEP_RUNS ?= $(BUILD)/records
# ngspice runs at once in the model check
RECORD_JOBS ?= 2

.PHONY: compression-sweep two-tone trim-mismatch sleep-gmin crossings model-check le-resistance low-mode-supply

# The record keeps what the runs printed, failures included, and each corner's log with its levels. Each corner is
# its own run, so that a corner that cannot finish (stopped, or past the bench's time) leaves the others recorded.
# The corners run at once, one ngspice thread each, and their lines are recorded in corner order.
COMPRESSION_CORNERS ?= tt ss_hot ss_cold ff_cold ff_hot

compression-sweep: all
	mkdir -p doc/records $(SWEEP_RUNS)/compression
	rm -rf $(SWEEP_RUNS)/compression/*
	for corner in $(COMPRESSION_CORNERS); do \
	  signoff sim $(SWEEPS) compression --corner $$corner --samples 0 -j 1 --out $(SWEEP_RUNS)/compression/$$corner \
	    > $(SWEEP_RUNS)/compression/$$corner.printed 2>&1 & \
	done; wait
	cat $(foreach corner,$(COMPRESSION_CORNERS),$(SWEEP_RUNS)/compression/$(corner).printed) | $(RECORD) "Compression of the transistors" $@ doc/records/compression.md \
	  --logs $(foreach corner,$(COMPRESSION_CORNERS),$(SWEEP_RUNS)/compression/$(corner)/spec/compression)

two-tone: all
	mkdir -p doc/records
	rm -rf $(SWEEP_RUNS)/two_tone
	signoff sim $(SWEEPS) two_tone --corner tt --samples 0 -j 1 --out $(SWEEP_RUNS)/two_tone 2>&1 \
	  | $(RECORD) "Two-tone intercept of the transistors" $@ doc/records/two_tone.md --logs $(SWEEP_RUNS)/two_tone/spec/two_tone

trim-mismatch: all
	mkdir -p doc/records
	{ for corner in tt ff_hot; do signoff sim signoff/lna.toml trim --corner $$corner --samples 50 2>&1; done; } \
	  | $(RECORD) "Trim over 50 mismatch samples" $@ doc/records/trim_mismatch.md

sleep-gmin: all
	mkdir -p doc/records
	signoff sim $(SWEEPS) modes --corner ss_cold_gmin,ff_hot_gmin --samples 0 -j 2 2>&1 \
	  | $(RECORD) "Sleep and supply-loss states with gmin 1e-15" $@ doc/records/sleep_gmin.md

le-resistance: all
	mkdir -p doc/records
	signoff sim $(SWEEPS) le_resistance --corner tt,ff_cold --samples 0 -j 2 2>&1 \
	  | $(RECORD) "Trimmed core current against LE's DC resistance" $@ doc/records/le_resistance.md

crossings: all
	mkdir -p doc/records
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) --samples 0 -j 4 2>&1 \
	  | $(RECORD) "Crossings of the specification's ranges" $@ doc/records/crossings.md

# the modes bench at both ends of VDD, for the low mode's side current and the start-up's margin; the runs' own
# logs are kept because signoff sim shortens its lines
low-mode-supply: all
	mkdir -p doc/records
	rm -rf $(SWEEP_RUNS)/low_mode_supply
	signoff sim signoff/lna.toml modes --corner tt,ff_cold,ss_hot --at vdd=1.62,1.98 --samples 0 -j 2 --out $(SWEEP_RUNS)/low_mode_supply 2>&1 \
	  | $(RECORD) "Modes at both ends of the supply" $@ doc/records/low_mode_supply.md --logs $(SWEEP_RUNS)/low_mode_supply/spec/modes

# The wired extracted core less one group of its capacitors at a time, both sides together, at tt and ss_hot, and
# the variant without the base lines' capacitance to ground at every corner. The variants run one after another,
# each with its corners at once.
PARASITIC_RUNS = $(SWEEP_RUNS)/parasitics
PARASITIC_NETLISTS := $(BUILD)/parasitics
PARASITIC_VARIANTS := none base_ground base_cross_middle base_emitter base_replica emitter_ground middle_ground all
PARASITIC_CORNERS := tt,ss_hot

.PHONY: parasitic-record parasitic-record-only noise-views noise-views-record

parasitic-record: all
	mkdir -p doc/records
	rm -rf $(PARASITIC_RUNS) $(PARASITIC_NETLISTS)
	mkdir -p $(PARASITIC_RUNS)
	PYTHONPATH=. $(PYTHON) -m sweeps.parasitics variants $(WIRED) $(PARASITIC_NETLISTS) > $(PARASITIC_RUNS)/printed.txt
	for variant in $(PARASITIC_VARIANTS); do \
	  corners=$(PARASITIC_CORNERS); [ $$variant = base_ground ] && corners=$(FIVE_CORNERS); \
	  command="signoff sim $(SWEEPS) parasitics -D extracted_netlist=$(PARASITIC_NETLISTS)/$$variant.spice --corner $$corners --samples 0 -j $(RECORD_JOBS) --out $(PARASITIC_RUNS)/$$variant"; \
	  echo "variant $$variant on commit $$(git rev-parse --short HEAD): $$command"; \
	  $$command 2>&1 || echo "signoff sim ended with a failure on $$variant; the record keeps its lines"; \
	done >> $(PARASITIC_RUNS)/printed.txt
	$(MAKE) parasitic-record-only

# the record alone, from the last runs of parasitic-record
parasitic-record-only:
	PYTHONPATH=. $(PYTHON) -m sweeps.parasitics record $(PARASITIC_RUNS) $(PARASITIC_RUNS)/printed.txt doc/records/parasitics.md

# NF at five corners in three views of the core: the schematic, the extracted netlist with capacitance only, and the
# signed one with the drawn paths
NOISE_RUNS = $(SWEEP_RUNS)/noise_views
NOISE_VIEWS := schematic quiet wired
NOISE_VIEW_schematic := --schematic
NOISE_VIEW_quiet := -D extracted_netlist=$(QUIET)
NOISE_VIEW_wired := -D extracted_netlist=$(WIRED)

noise-views: all
	mkdir -p doc/records
	rm -rf $(NOISE_RUNS)
	mkdir -p $(NOISE_RUNS)
	for view in $(NOISE_VIEWS); do \
	  case $$view in schematic) flags="$(NOISE_VIEW_schematic)";; quiet) flags="$(NOISE_VIEW_quiet)";; *) flags="$(NOISE_VIEW_wired)";; esac; \
	  command="signoff sim $(SWEEPS) noise_views $$flags --corner $(FIVE_CORNERS) --samples 0 -j $(RECORD_JOBS) --out $(NOISE_RUNS)/$$view"; \
	  echo "view $$view on commit $$(git rev-parse --short HEAD): $$command"; \
	  $$command 2>&1 || echo "signoff sim ended with a failure on the $$view view; the record keeps its lines"; \
	done > $(NOISE_RUNS)/printed.txt
	$(MAKE) noise-views-record

# the record alone, from the last runs of noise-views
noise-views-record:
	PYTHONPATH=. $(PYTHON) -m sweeps.noise_views record $(NOISE_RUNS) doc/records/noise_views.md

# the datasheet's plots and tables from one sign-off run folder, which RUN_NAME names in every caption,
# for example make datasheet RUN_NAME="CI of commit abc1234"; the noise table comes from the record of make
# noise-views, whose runs its columns name
RUN ?= $(BUILD)/signoff
RUN_NAME ?=
DATASHEET_PARTS ?= table,noise,gain_s11,noise_figure,calibration,compression

.PHONY: datasheet

datasheet: venv
	$(PYTHON) doc/datasheet.py --run $(RUN) --run-name "$(RUN_NAME)" --only $(DATASHEET_PARTS)

# the model against the power sweep, the two-tone run, the trim bench and the modes bench, from those records and its own runs
FIVE_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

MODEL_CHECK_RUNS := $(BUILD)/model_check/printed.txt

.PHONY: model-check-record

model-check: all doc/records/compression.md doc/records/two_tone.md
	mkdir -p $(BUILD)/model_check
	{ echo "# runs on commit $$(git rev-parse --short HEAD)"; \
	  signoff sim signoff/lna.toml model modes trim --corner $(FIVE_CORNERS) --samples 0 -j $(RECORD_JOBS) --out $(BUILD)/model_check/runs 2>&1 \
	  || echo "signoff sim ended with a failure; the record keeps its lines"; } > $(MODEL_CHECK_RUNS)
	$(MAKE) model-check-record

# the comparison alone, from the last runs of model-check, for a record that lands after them
model-check-record:
	PYTHONPATH=. $(PYTHON) sweeps/model_check.py $(MODEL_CHECK_RUNS) doc/records/compression.md \
	  doc/records/two_tone.md doc/records/model_check.md

# Touchstone files of lna_analog at the calibrated code from the rf bench's .sp analysis, under build/touchstone.
# With no RUN given the rf bench runs at each corner, at most TOUCHSTONE_JOBS at once; with RUN=<folder> the files
# come from that earlier run's spec/rf/<corner>, and RUN_NAME names it in the files.
TOUCHSTONE := $(BUILD)/touchstone
TOUCHSTONE_CORNERS ?= tt ss_hot ss_cold ff_hot ff_cold
TOUCHSTONE_JOBS ?= 2
TOUCHSTONE_WRITE = $(PYTHON) -m measure.touchstone --out $(TOUCHSTONE) --corners $(subst $(space),$(comma),$(strip $(TOUCHSTONE_CORNERS)))

.PHONY: touchstone

# a corner whose run fails leaves the others written, and the target fails at the end
ifeq ($(origin RUN),file)
touchstone: rtl venv extract
	rm -rf $(TOUCHSTONE)
	mkdir -p $(TOUCHSTONE)
	status=0; \
	printf '%s\n' $(TOUCHSTONE_CORNERS) | xargs -P $(TOUCHSTONE_JOBS) -I @ sh -c \
	  'signoff sim signoff/lna.toml rf --corner @ -j 1 --out $(TOUCHSTONE)/run_@ > $(TOUCHSTONE)/run_@.printed 2>&1 \
	   || { echo "the rf run at @ failed, see $(TOUCHSTONE)/run_@.printed"; exit 1; }' || status=1; \
	$(TOUCHSTONE_WRITE) --run '$(TOUCHSTONE)/run_{corner}' \
	  --run-name "signoff sim rf on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')" \
	  || status=1; \
	exit $$status
else
touchstone: venv
	rm -f $(TOUCHSTONE)/lna_*
	$(TOUCHSTONE_WRITE) --run $(RUN) --run-name "$(or $(RUN_NAME),the run in $(RUN))"
endif
