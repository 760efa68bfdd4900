# ==============================================================================
# layout.mk : drawn comparator GDS, extraction and picture
# ==============================================================================

LAYOUT_OUT := build/layout
LAYOUT_GDS := $(LAYOUT_OUT)/alder_comparator.gds
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png

# ------------------------------------------------------------------------------
# GDS and merged extraction
# ------------------------------------------------------------------------------
# The script writes the GDS, its .mag cells and the merged extraction. Its own
# KLayout step (EXTBlock over the rppd bars) runs in the virtual environment,
# which has the klayout module. The kit_rules bench of signoff/alder.toml
# counts LU.b and wide-line spacing on the result.

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/alder_comparator.tcl | setup
	@mkdir -p $(@D)
	PYTHON_EXE=$(abspath $(PYTHON)) magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	  >$(@D)/magic.log 2>&1 || { tail -20 $(@D)/magic.log; exit 1; }
	@grep -q '^alder_comparator: ' $(@D)/magic.log || { tail -20 $(@D)/magic.log; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

layout-png: doc/alder_comparator_layout.png

doc/alder_comparator_layout.png: $(LAYOUT_GDS) tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@
