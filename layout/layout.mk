# ------------------------------------------------------------------------------
# layout.mk   drawn blocks, top cell and own rule measurement
# ------------------------------------------------------------------------------

LAYOUT_LEAVES ?= predriver level_shifter output_stage return_buffer decoupling
LAYOUT_CELLS  ?= $(LAYOUT_LEAVES) leeward_drive
LAYOUT_BUILD  ?= build/layout
LAYOUT_PYTHON ?= python3

LAYOUT_GDS    := $(addprefix $(LAYOUT_BUILD)/,$(addsuffix .gds,$(LAYOUT_CELLS)))

.PHONY: layout rules

layout: $(LAYOUT_GDS)

$(LAYOUT_BUILD)/%.gds: layout/%.py layout/kit.py
	$(LAYOUT_PYTHON) $< $@

# The top reads the leaf GDS files beside its own.
$(LAYOUT_BUILD)/leeward_drive.gds: $(addprefix $(LAYOUT_BUILD)/,$(addsuffix .gds,$(LAYOUT_LEAVES)))

# The script fails on a missing GDS, so no file rule is needed here.
rules:
	$(LAYOUT_PYTHON) layout/rules.py $(LAYOUT_GDS)
