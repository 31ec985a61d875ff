# ------------------------------------------------------------------------------
# sizing.mk   device tables and split-gate output stage sizing
# ------------------------------------------------------------------------------

# repository root and output
SIZING_ROOT    := $(patsubst %/sizing/sizing.mk,%,$(abspath $(lastword $(MAKEFILE_LIST))))
SIZING_BUILD   ?= build/sizing

# corner, supplies and lengths
SIZING_CORNER  ?= tt
SIZING_TEMP    ?= 25
SIZING_VDDH    ?= 3.3
SIZING_VDDL    ?= 1.2
SIZING_LENGTHS ?= sg13_hv_nmos=0.45 sg13_hv_pmos=0.40

# edge targets, first load and shares
SIZING_EDGE    ?= 200e-12
SIZING_FIRST   ?= 25e-15
SIZING_SHARE   ?= 0.5
SIZING_PSHARE  ?= 0.5
SIZING_NEDGE   ?= 120e-12
SIZING_PEDGE   ?= 60e-12

# tools
SIZING_PYTHON  ?= python3
SIZING_RUN     := PYTHONPATH=$(SIZING_ROOT) $(SIZING_PYTHON) -m

.PHONY: sizing
sizing:
	$(SIZING_RUN) sizing.tables --corner $(SIZING_CORNER) --temp $(SIZING_TEMP) \
	    --vddh $(SIZING_VDDH) --vddl $(SIZING_VDDL) $(addprefix --length ,$(SIZING_LENGTHS)) --out $(SIZING_BUILD)
	$(SIZING_RUN) sizing.chain --corner $(SIZING_CORNER) --edge $(SIZING_EDGE) --first-load $(SIZING_FIRST) \
	    --share $(SIZING_SHARE) --pmos-share $(SIZING_PSHARE) --gate-edge $(SIZING_NEDGE) \
	    --pmos-gate-edge $(SIZING_PEDGE) --tables $(SIZING_BUILD)
