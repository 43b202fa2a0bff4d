# vref_core layout, its own extraction, rule measures and plot (included by the Makefile)
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout own_extract layout_plot

layout: build/layout/vref_core.gds

# Magic draws it; EXTBlock over the rppd units comes after, from KLayout.
build/layout/vref_core.gds: layout/vref_core.tcl layout/extblock.py | $(VENV_STAMP)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vref_core.tcl > build/layout/vref_core_magic.log 2>&1 \
	    || { tail -20 build/layout/vref_core_magic.log; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/vref_core_magic.gds $@

# signoff's extraction of the drawn core, then the project's own from it.
# An empty own_extract makes signoff extract write Magic's netlist, which the
# configuration otherwise replaces with the own one.
build/extracted/vref_core.spice: build/layout/vref_core.gds $(NETLISTS) signoff/vref_core.toml
	signoff extract signoff/vref_core.toml vref_core -D own_extract=

own_extract: build/own_extract/vref_core.spice

build/own_extract/vref_core.spice: build/extracted/vref_core.spice scripts/own_extract.py
	$(PYTHON) scripts/own_extract.py $< $@

layout_plot: doc/vref_core_layout.png

doc/vref_core_layout.png: build/layout/vref_core.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@
