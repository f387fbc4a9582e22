# DRAWN BLOCKS
MAGIC_RC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS   := build/gds/gyrat_site.gds build/gds/gyrat_core.gds
SITE_NETLIST := build/site/gyrat_site.spice

.PHONY: layout core-devices
layout: core-devices $(LAYOUT_GDS) $(SITE_NETLIST)

# The core's script repeats each schematic device by hand (mirror units as halves), so the build
# checks its device list against the schematic. The GDS rule leaves it out, so that a planted
# layout fault still reaches LVS.
core-devices:
	python3 tools/core_devices.py layout/gyrat_core.tcl circuits/gyrat_core.spice

# Magic carries on after a script error, so a missing GDS or an error line fails the step.
build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >build/gds/$*.log 2>&1
	! grep -E '^Error|error parsing' build/gds/$*.log
	test -s $@

# The site's own extraction: Magic's, with trise restored on M3 and its dummies.
$(SITE_NETLIST): build/gds/gyrat_site.gds tools/site_extraction.py circuits/gyrat_site.spice layout/magic_site.toml
	signoff extract layout/magic_site.toml gyrat_site
	python3 tools/site_extraction.py build/extracted/gyrat_site.spice $@ circuits/gyrat_site.spice

# The core's resistors get the implant layers that Magic leaves out.
build/gds/gyrat_core.gds: layout/gyrat_core.tcl tools/resistor_layers.py
	mkdir -p build/gds
	rm -f $@ build/gds/gyrat_core.magic.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >build/gds/gyrat_core.log 2>&1
	! grep -E '^Error|error parsing' build/gds/gyrat_core.log
	python3 tools/resistor_layers.py build/gds/gyrat_core.magic.gds $@ --expect 2

# Committed pictures of the drawn blocks, remade by hand after a layout change
.PHONY: layout-png
layout-png: $(LAYOUT_GDS)
	python3 tools/layout_png.py build/gds/gyrat_site.gds doc/layout_site.png --width 800 --height 480
	python3 tools/layout_png.py build/gds/gyrat_core.gds doc/layout_core.png --width 900 --height 800
