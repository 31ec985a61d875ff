# ------------------------------------------------------------------------------
# layout.mk   drawn core blocks and own rule measurement
# ------------------------------------------------------------------------------

LAYOUT_CELLS  ?= level_shifter output_stage
LAYOUT_BUILD  ?= build/layout
LAYOUT_PYTHON ?= python3

LAYOUT_GDS    := $(addprefix $(LAYOUT_BUILD)/,$(addsuffix .gds,$(LAYOUT_CELLS)))

.PHONY: layout rules

layout: $(LAYOUT_GDS)

$(LAYOUT_BUILD)/%.gds: layout/%.py
	$(LAYOUT_PYTHON) $< $@

# The script fails on a missing GDS, so no file rule is needed here.
rules:
	$(LAYOUT_PYTHON) layout/rules.py $(LAYOUT_GDS)
