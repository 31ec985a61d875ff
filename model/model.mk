# ------------------------------------------------------------------------------
# model.mk   Verilog-A model of the driver and its PRBS15 eye
# ------------------------------------------------------------------------------

MODEL_BUILD   ?= build/model
MODEL_OSDI    := $(MODEL_BUILD)/leeward_drive.osdi
MODEL_CORNERS ?= tt sf_cold ss_hot ff_hot fs_hot
MODEL_PYTHON  ?= python3
OPENVAF       ?= openvaf

.PHONY: model eye-prbs15

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/leeward_drive.va
	@mkdir -p $(MODEL_BUILD)
	$(OPENVAF) $< -o $@

# ------------------------------------------------------------------------------
# PRBS15 eye of the model
# ------------------------------------------------------------------------------
# Each corner runs the model bench for its fit and then the model alone on
# PRBS15. It takes minutes a corner, so CI does not run it.

MODEL_EYE := build/eye_prbs15

eye-prbs15: build
	@for corner in $(MODEL_CORNERS); do \
	    signoff sim signoff/leeward.toml model --corner $$corner --samples 0 >/dev/null || exit 1; \
	    echo "$$corner:"; \
	    $(MODEL_PYTHON) -m leeward.model_eye --corner $$corner --out $(MODEL_EYE) || exit 1; \
	done
	$(MODEL_PYTHON) -m leeward.model_eye --summary $(MODEL_CORNERS) --out $(MODEL_EYE)
