# ==============================================================================
# layout.mk                 drawn window: GDS, capacitances, picture
# ==============================================================================

.PHONY: layout extracted window-caps window-row-caps window-plot

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/window.gds

extracted: build/extracted/window.spice

build/layout/window.gds: layout/window.tcl
	rm -rf build/layout && mkdir -p build/layout
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/window.tcl \
	    < /dev/null > build/layout/magic.log 2>&1
	grep -q '^window bbox' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@

# ------------------------------------------------------------------------------
# Extracted window for the runs outside signoff
# ------------------------------------------------------------------------------
# The make targets of the chain (chain-wander, dll-slip, dll-mismatch and the
# others) simulate the same capacitance extraction that signoff puts into the
# benches of the sampler.
build/extracted/window.spice: build/layout/window.gds spice/window.spice spice/clock_cell.spice $(NETLISTS)
	signoff extract signoff/window.toml window
	test -s $@

# ------------------------------------------------------------------------------
# Hop and tap capacitances from the extraction
# ------------------------------------------------------------------------------

window-caps: build/extracted/window.spice venv
	$(PYTHON) -m ormatch.extraction build/extracted/window.spice

# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

window-plot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	    $(or $(PYTHON_EXE),/opt/eda/bin/python3) tools/layout_plot.py window build/layout/window.gds doc/plots/window_layout.png

# a row of four windows, flat, for the hops between windows
window-row-caps: layout venv
	rm -rf build/layout/row && mkdir -p build/layout/row
	/opt/eda/bin/python tools/window_row.py build/layout/window.gds build/layout/row/row.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) tools/window_row.tcl < /dev/null > build/layout/row/magic.log 2>&1
	$(PYTHON) -m ormatch.extraction --row build/layout/row/row.spice
