# Akerin loop model build

OPENVAF     ?= openvaf
MODEL_BUILD ?= build/model
PYTHON      ?= python3

MODEL_OSDI := $(MODEL_BUILD)/akerin_vco.osdi

.PHONY: model model-check model-clean

model: $(MODEL_OSDI)

$(MODEL_BUILD)/%.osdi: model/%.va
	@mkdir -p $(MODEL_BUILD)
	$(OPENVAF) $< -o $@

model-check: $(MODEL_OSDI)
	$(PYTHON) -m akerin.model --check

model-clean:
	rm -rf $(MODEL_BUILD)
