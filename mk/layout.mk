# ==============================================================================
# layout.mk                 drawn window: GDS, capacitances, picture
# ==============================================================================

.PHONY: layout window-caps window-row-caps window-plot

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/window.gds build/lvs/window.spice build/lvs/clock_cell.spice

build/layout/window.gds: layout/window.tcl
	rm -rf build/layout && mkdir -p build/layout
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/window.tcl \
	    < /dev/null > build/layout/magic.log 2>&1
	grep -q '^window bbox' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@

# ------------------------------------------------------------------------------
# Schematic view for LVS
# ------------------------------------------------------------------------------
# The lane still simulates the schematic window with its wire estimates, so
# LVS reads a copy without them: the extraction is what replaces them.
build/lvs/%.spice: spice/%.spice
	mkdir -p build/lvs
	sed -E '/^cw[[:alnum:]_]* /d' $< > $@

# ------------------------------------------------------------------------------
# Hop and tap capacitances from the extraction
# ------------------------------------------------------------------------------

window-caps: layout netlists venv
	signoff extract signoff/window.toml window
	$(PYTHON) -m ormatch.extraction build/extracted/window.spice

# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

window-plot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	    /opt/eda/bin/python tools/window_plot.py build/layout/window.gds doc/plots/window_layout.png

# a row of four windows, flat, for the hops between windows
window-row-caps: layout venv
	rm -rf build/layout/row && mkdir -p build/layout/row
	/opt/eda/bin/python tools/window_row.py build/layout/window.gds build/layout/row/row.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) tools/window_row.tcl < /dev/null > build/layout/row/magic.log 2>&1
	$(PYTHON) -m ormatch.extraction --row build/layout/row/row.spice
