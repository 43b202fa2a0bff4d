# lizard-vref build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := vref_core vref_bias vref_amp vref_out vref_startup vref_trim vref_trimdec
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist schematics guess setup test signoff records clean
all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }

# Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlist
	signoff run signoff/lizard_vref.toml
	$(PYTHON) scripts/untrimmed_spread.py

# own records, outside sign-off: loop with 0, 0.5 and 1 pF, bias ratio and
# replica headroom, recovery from the high stuck state, drift at codes 0, 32 and 63
records: setup netlist
	$(PYTHON) scripts/loop_loads.py tt slow fast
	for corner in tt slow fast; do \
	  $(PYTHON) scripts/run_own.py benches/own/bias_ratio.sp --corner $$corner || exit 1; \
	  $(PYTHON) scripts/run_own.py benches/own/stuck_high.sp --corner $$corner || exit 1; \
	done
	for code in 0 32 63; do \
	  $(PYTHON) scripts/run_own.py drift_code$$code --corner tt --command "$(PYTHON) benches/drift.py --code $$code" || exit 1; \
	done

# the regular trim schematics come from their generator
schematics:
	$(PYTHON) scripts/make_trim_schematics.py

# so do the benches' operating-point start guesses
guess:
	$(PYTHON) scripts/make_start_guess.py

clean:
	rm -rf build
