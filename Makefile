# lizard-vref build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

# Python runs from a virtual environment under build/, since a system python3 may refuse
# pip (PEP 668). Its bin leads PATH here, so every recipe and every bench that signoff
# starts as `python3 ...` takes the same interpreter.
VENV := build/venv
VENV_STAMP := $(VENV)/requirements.txt
SYSTEM_PATH := $(PATH)
export PATH := $(CURDIR)/$(VENV)/bin:$(SYSTEM_PATH)

CELLS := vref_core vref_bias vref_amp vref_out vref_startup vref_trim vref_trimdec vref_offset vref_offsetdec
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist model model_records schematics guess setup test placement signoff readme records crossings layout_rules clean
all: netlist model

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }

# the Verilog-A model, compiled for ngspice
model: build/model/lizard_vref.osdi

build/model/lizard_vref.osdi: model/lizard_vref.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# records of the model, outside sign-off: trim yield over virtual parts and the
# 0.1 to 10 Hz noise, from model cards fitted at each corner by the model bench
model_records: setup netlist model layout own_extract build/budget/budget.csv
	signoff sim signoff/lizard_vref.toml model --corner tt,slow,fast --samples 0 -j $(JOBS) \
	    --out build/model_records/runs
	$(PYTHON) scripts/model_records.py --run build/model_records/runs --budget build/budget/budget.csv \
	    --out build/model_records

# Python packages that the benches and tests import. Debian ships venv apart from
# python3, so it is installed when the first attempt fails.
setup: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	@mkdir -p build
	PATH="$(SYSTEM_PATH)" python3 -m venv $(VENV) || { rm -rf $(VENV); apt-get update -qq \
	    && apt-get install -y -qq python3-venv && PATH="$(SYSTEM_PATH)" python3 -m venv $(VENV); }
	$(VENV)/bin/python -m pip install --quiet -r requirements.txt
	cp requirements.txt $@

# the tests marked layout need the built GDS: make placement runs them
test: setup netlist
	$(PYTHON) -m pytest -q -m "not layout" tests

# each matched group's centroid in the built GDS, and a planted off-centre Q1 built by Magic
placement: setup layout
	$(PYTHON) scripts/placement.py build/layout/vref_core.gds build/layout/vref_amp.gds
	$(PYTHON) -m pytest -q -m layout tests

signoff: setup netlist model layout own_extract
	signoff run signoff/lizard_vref.toml

# the README's results table from the last sign-off run
readme:
	$(PYTHON) scripts/results_table.py

# own records, outside sign-off: loop with 0, 0.5 and 1 pF, bias ratio and
# replica headroom, recovery from the high stuck state, drift at codes 0, 32 and 63
records: setup netlist layout own_extract
	$(PYTHON) scripts/loop_loads.py tt slow fast
	signoff sim benches/crossings.toml stuck_high --corner tt,slow,fast --samples 0 -j $(JOBS) \
	    --out build/records/stuck_high
	signoff sim benches/crossings.toml startup_margin_codes --corner tt,slow,fast --samples 0 -j $(JOBS) \
	    --out build/records/startup_margin_codes
	# device currents are probed by schematic name, which the extracted leaves do not keep
	signoff sim benches/crossings.toml bias_ratio --schematic --corner tt,slow,fast --samples 0 -j $(JOBS) \
	    --out build/records/bias_ratio
	for code in 0 32 63; do \
	  $(PYTHON) scripts/run_own.py drift_code$$code --corner tt --command "$(PYTHON) benches/drift.py --code $$code" || exit 1; \
	done

# Crossings of the specification's ranges, outside sign-off: each block's
# shortest bench once at each crossing of benches/crossings.toml, and the 10 us
# start-up ramp and the start-up sensor's margin (TRIM codes 0, trimmed and 63) over
# CROSSING_SEEDS fixed seeds at each seed's trimmed code. The seeds' run also gives the
# nominal ramp and its rows, so startup is not in CROSSING_BENCHES.
# Every run goes on after a miss; the printed rows and figures land in build/crossings/CORNER.txt.
CROSSINGS := slow_cold_high fast_hot_low slow_best_passives fast_worst_passives slow_hot_low fast_cold_high
CROSSING_BENCHES := vref trim drift offset_ladder noise psrr loop startup_slow stuck_high trim_step
CROSSING_SEEDS := 10
JOBS ?= 2
# bias_ratio probes device currents by schematic name, so it runs on the schematics
crossings: setup netlist layout own_extract
	@mkdir -p build/crossings
	status=0; for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
	    --out build/crossings/$$corner > build/crossings/$$corner.txt 2>&1 || status=1; \
	  signoff sim benches/crossings.toml bias_ratio --schematic --corner $$corner --samples 0 -j $(JOBS) \
	    --out build/crossings/$${corner}_bias >> build/crossings/$$corner.txt 2>&1 || status=1; \
	  signoff sim benches/crossings.toml startup startup_margin_codes --corner $$corner --samples $(CROSSING_SEEDS) -j $(JOBS) \
	    --out build/crossings/$${corner}_seeds >> build/crossings/$$corner.txt 2>&1 || status=1; \
	  cat build/crossings/$$corner.txt; \
	done; exit $$status

# the regular trim schematics come from their generator
schematics:
	$(PYTHON) scripts/make_trim_schematics.py

# so do the benches' operating-point start guesses
guess:
	$(PYTHON) scripts/make_start_guess.py

clean:
	rm -rf build

# the drawn leaves: layout, extraction, plot
include layout/vref_core.mk layout/vref_amp.mk

# the error budget and the K_I study; the datasheet and its plots
include budget/budget.mk doc/datasheet.mk

# the model's records and the datasheet read the budget's last run
build/budget/budget.csv:
	$(MAKE) budget

# LU.b and the wide-metal spacing, measured apart from the kit's deck
layout_rules: build/layout/vref_core.gds build/layout/vref_amp.gds
	$(PYTHON) scripts/kit_rules.py $^
