# ------------------------------------------------------------------------------
# layout.mk   own LU.b and wide-metal spacing measurement
# ------------------------------------------------------------------------------

# tools
LAYOUT_PYTHON ?= python3

# drawn core, paths from the repository root
LAYOUT_GDS    := build/layout/level_shifter.gds build/layout/output_stage.gds

.PHONY: rules

# The script fails on a missing GDS, so no file rule is needed here.
rules:
	$(LAYOUT_PYTHON) layout/rules.py $(LAYOUT_GDS)
