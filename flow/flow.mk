# Akerin logic layout

FLOW_MK   := $(lastword $(MAKEFILE_LIST))
FLOW_SRC  := $(abspath $(dir $(FLOW_MK)))
FLOW_WORK ?= $(abspath $(FLOW_SRC)/../build/flow)
FLOW_GDS  := $(FLOW_WORK)/results/asap7/akerin_ctrl/base/6_final.gds
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: flow logic-layout

# synthesis to final reports, two cores (about 10 minutes)
flow:
	NUM_CORES=2 $(FLOW_SRC)/run.sh $(FLOW_WORK)

# routed layout as doc/plots/logic_layout.png, from the last make flow
logic-layout:
	@test -f $(FLOW_GDS) || { echo "flow.mk: no $(FLOW_GDS), run make flow first"; exit 1; }
	$(PYTHON_EXE) $(FLOW_SRC)/plot_layout.py $(FLOW_GDS) $(abspath $(FLOW_SRC)/../doc/plots/logic_layout.png)
