# vref_amp layout and its plot (included by the Makefile)
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout_plot

layout: build/layout/vref_amp.gds

# Magic draws it; EXTBlock over the rppd array comes after, from KLayout.
build/layout/vref_amp.gds: layout/vref_amp.tcl layout/extblock.py | $(VENV_STAMP)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vref_amp.tcl < /dev/null > build/layout/vref_amp_magic.log 2>&1 \
	    || { tail -20 build/layout/vref_amp_magic.log; exit 1; }
	@test -s build/layout/vref_amp_magic.gds || { tail -20 build/layout/vref_amp_magic.log; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/vref_amp_magic.gds $@

layout_plot: doc/vref_amp_layout.png

doc/vref_amp_layout.png: build/layout/vref_amp.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@
