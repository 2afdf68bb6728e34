# Akerin logic build and tests
SHELL := /bin/bash

RTL_MK    := $(lastword $(MAKEFILE_LIST))
RTL_ROOT  := $(abspath $(dir $(RTL_MK))..)
RTL_SRC   := $(RTL_ROOT)/rtl
RTL_TEST  := $(RTL_ROOT)/tests/rtl
RTL_BUILD := $(RTL_ROOT)/build/rtl

NGSPICE   ?= ngspice
IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
YOSYS     ?= yosys

# sources, package first
RTL_CAL_SV  := $(addprefix $(RTL_SRC)/,akerin_pkg.sv akerin_sync.sv akerin_bandcal.sv akerin_cal_cosim.sv)
RTL_CTRL_SV := $(addprefix $(RTL_SRC)/,akerin_pkg.sv akerin_sync.sv akerin_regs.sv akerin_seq.sv \
                 akerin_bandcal.sv akerin_lockdet.sv akerin_refmon.sv akerin_ctrl.sv)

.PHONY: rtl rtl-test rtl-lint rtl-bench rtl-ctrl-bench rtl-lockdet-bench rtl-reset rtl-ctrl-reset \
        rtl-cosim-test rtl-synth rtl-clean

rtl: $(RTL_BUILD)/akerin_cal_cosim.so $(RTL_BUILD)/akerin_cal_cosim.vvp

# vlnggen names its output after the first *.v argument; with .sv sources it writes ".so" in its
# working folder, which is renamed here. ngspice exits 0 when the script fails, so the file is checked.
$(RTL_BUILD)/akerin_cal_cosim.so: $(RTL_CAL_SV) $(RTL_MK)
	rm -rf $(RTL_BUILD)/vlnggen && mkdir -p $(RTL_BUILD)/vlnggen
	cd $(RTL_BUILD)/vlnggen && $(NGSPICE) vlnggen -- --top-module akerin_cal_cosim $(RTL_CAL_SV) \
	  </dev/null >../vlnggen.log 2>&1 || { cat ../vlnggen.log; exit 1; }
	@test -s $(RTL_BUILD)/vlnggen/.so || { cat $(RTL_BUILD)/vlnggen.log; \
	  echo "rtl.mk: vlnggen made no library"; exit 1; }
	mv $(RTL_BUILD)/vlnggen/.so $@

$(RTL_BUILD)/akerin_cal_cosim.vvp: $(RTL_CAL_SV)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s akerin_cal_cosim -o $@ $(RTL_CAL_SV)

rtl-lint:
	@echo "# lint: akerin_ctrl"
	$(VERILATOR) --lint-only -Wall --top-module akerin_ctrl $(RTL_CTRL_SV)
	@echo "# lint: akerin_cal_cosim"
	$(VERILATOR) --lint-only -Wall --top-module akerin_cal_cosim $(RTL_CAL_SV)

rtl-test: rtl-lint rtl-ctrl-bench rtl-lockdet-bench rtl-bench rtl-ctrl-reset rtl-reset rtl-cosim-test

# Self-checking benches: one line a case, then "N passed, N failed"; vvp exits non-zero on a failure.
rtl-ctrl-bench: $(RTL_TEST)/tb_akerin_ctrl.sv $(RTL_CTRL_SV)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_akerin_ctrl -o $(RTL_BUILD)/tb_akerin_ctrl.vvp $(RTL_CTRL_SV) $<
	set -o pipefail; $(VVP) -n $(RTL_BUILD)/tb_akerin_ctrl.vvp | tee $(RTL_BUILD)/tb_akerin_ctrl.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(RTL_BUILD)/tb_akerin_ctrl.log

rtl-lockdet-bench: $(RTL_TEST)/tb_akerin_lockdet.sv $(RTL_SRC)/akerin_sync.sv $(RTL_SRC)/akerin_lockdet.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_akerin_lockdet -o $(RTL_BUILD)/tb_akerin_lockdet.vvp \
	  $(RTL_SRC)/akerin_sync.sv $(RTL_SRC)/akerin_lockdet.sv $<
	set -o pipefail; $(VVP) -n $(RTL_BUILD)/tb_akerin_lockdet.vvp | tee $(RTL_BUILD)/tb_akerin_lockdet.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(RTL_BUILD)/tb_akerin_lockdet.log

rtl-bench: $(RTL_TEST)/tb_akerin_bandcal.sv $(RTL_CAL_SV)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_akerin_bandcal -o $(RTL_BUILD)/tb_akerin_bandcal.vvp $(RTL_CAL_SV) $<
	set -o pipefail; $(VVP) -n $(RTL_BUILD)/tb_akerin_bandcal.vvp | tee $(RTL_BUILD)/tb_akerin_bandcal.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(RTL_BUILD)/tb_akerin_bandcal.log

# Reset tests: fail on any unknown (x or z) output after reset.
rtl-ctrl-reset: $(RTL_TEST)/tb_akerin_ctrl_reset.sv $(RTL_CTRL_SV)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_akerin_ctrl_reset -o $(RTL_BUILD)/tb_akerin_ctrl_reset.vvp $(RTL_CTRL_SV) $<
	set -o pipefail; $(VVP) -n $(RTL_BUILD)/tb_akerin_ctrl_reset.vvp | tee $(RTL_BUILD)/tb_akerin_ctrl_reset.log
	@grep -Eq '^reset_unknowns = 0$$' $(RTL_BUILD)/tb_akerin_ctrl_reset.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(RTL_BUILD)/tb_akerin_ctrl_reset.log

rtl-reset: $(RTL_TEST)/tb_akerin_bandcal_reset.sv $(RTL_CAL_SV)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_akerin_bandcal_reset -o $(RTL_BUILD)/tb_akerin_bandcal_reset.vvp $(RTL_CAL_SV) $<
	set -o pipefail; $(VVP) -n $(RTL_BUILD)/tb_akerin_bandcal_reset.vvp | tee $(RTL_BUILD)/tb_akerin_bandcal_reset.log
	@grep -Eq '^reset_unknowns = 0$$' $(RTL_BUILD)/tb_akerin_bandcal_reset.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(RTL_BUILD)/tb_akerin_bandcal_reset.log

# Run the d_cosim decks from build/rtl, because their library paths are relative.
rtl-cosim-test: rtl
	cd $(RTL_BUILD) && set -o pipefail && \
	  $(NGSPICE) -b $(RTL_TEST)/cosim_bandcal.cir 2>&1 | tee cosim_bandcal.log | grep -E '^(cosim|band_code|t_done_ns)'
	cd $(RTL_BUILD) && set -o pipefail && \
	  $(NGSPICE) -b $(RTL_TEST)/cosim_bandcal_icarus.cir 2>&1 | tee cosim_bandcal_icarus.log | grep -E '^(cosim|band_code|t_done_ns)'

# Yosys's slang front end needs a writable TMPDIR.
rtl-synth: $(RTL_CTRL_SV)
	@mkdir -p $(RTL_BUILD)
	@echo "# synthesis: akerin_ctrl, Yosys generic cells"
	TMPDIR=/tmp $(YOSYS) -q -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_CTRL_SV) --top akerin_ctrl; \
	  synth -flatten -top akerin_ctrl; tee -o $(RTL_BUILD)/synth_stat.txt stat"
	@flops=$$(grep -E '^ +[0-9]+ +\$$_(S?DFF|DFFE)' $(RTL_BUILD)/synth_stat.txt | awk '{s += $$1} END {print s + 0}'); \
	  cells=$$(grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/synth_stat.txt | awk '{print $$1}'); \
	  test -n "$$cells" || { echo "rtl.mk: no cell count in the synthesis report"; exit 1; }; \
	  echo "akerin_ctrl: $$cells cells, $$flops flip-flops"

rtl-clean:
	rm -rf $(RTL_BUILD)
