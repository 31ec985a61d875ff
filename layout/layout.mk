# ------------------------------------------------------------------------------
# layout.mk   drawn layouts of the core blocks
# ------------------------------------------------------------------------------

LAYOUT_CELLS  ?= level_shifter
LAYOUT_BUILD  ?= build/layout
LAYOUT_PYTHON ?= python3

LAYOUT_GDS    := $(addprefix $(LAYOUT_BUILD)/,$(addsuffix .gds,$(LAYOUT_CELLS)))

.PHONY: layout
layout: $(LAYOUT_GDS)

$(LAYOUT_BUILD)/%.gds: layout/%.py
	$(LAYOUT_PYTHON) $< $@
