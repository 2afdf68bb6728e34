# Akerin behavioural loop model: compile the Verilog-A ring with OpenVAF.
# Include from the top Makefile (include model/model.mk) or run alone: make -f model/model.mk model
# Targets:
#   model         build/model/akerin_vco.osdi
#   model-check   a short closed-loop run at tt with a fixed band (python3 -m akerin.model --check)
#   model-clean   remove build/model/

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
