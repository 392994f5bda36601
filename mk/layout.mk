# ==============================================================================
# layout.mk                 drawn window: GDS, capacitances, picture
# ==============================================================================

.PHONY: layout window-caps window-plot

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/window.gds

build/layout/window.gds: layout/window.tcl
	rm -rf build/layout && mkdir -p build/layout
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/window.tcl \
	    < /dev/null > build/layout/magic.log 2>&1
	grep -q '^window bbox' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@
