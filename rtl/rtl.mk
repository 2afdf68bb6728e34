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

.PHONY: rtl rtl-test rtl-lint rtl-tb rtl-bench rtl-ctrl-bench rtl-lockdet-bench rtl-reset rtl-ctrl-reset \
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

# Icarus testbenches, compiled into RTL_BUILD (the rtl bench sets its own)
RTL_TB := tb_akerin_ctrl tb_akerin_lockdet tb_akerin_bandcal tb_akerin_ctrl_reset tb_akerin_bandcal_reset
RTL_LOCKDET_SV := $(RTL_SRC)/akerin_sync.sv $(RTL_SRC)/akerin_lockdet.sv

rtl-tb: $(addprefix $(RTL_BUILD)/,$(addsuffix .vvp,$(RTL_TB)))

$(RTL_BUILD)/tb_akerin_ctrl.vvp $(RTL_BUILD)/tb_akerin_ctrl_reset.vvp: $(RTL_BUILD)/%.vvp: $(RTL_TEST)/%.sv $(RTL_CTRL_SV)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $(RTL_CTRL_SV) $<

$(RTL_BUILD)/tb_akerin_bandcal.vvp $(RTL_BUILD)/tb_akerin_bandcal_reset.vvp: $(RTL_BUILD)/%.vvp: $(RTL_TEST)/%.sv $(RTL_CAL_SV)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $(RTL_CAL_SV) $<

$(RTL_BUILD)/tb_akerin_lockdet.vvp: $(RTL_TEST)/tb_akerin_lockdet.sv $(RTL_LOCKDET_SV)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_akerin_lockdet -o $@ $(RTL_LOCKDET_SV) $<

# Self-checking benches: one line a case, then "N passed, N failed"; vvp exits non-zero on a failure.
# The reset tests also print reset_unknowns, the outputs unknown (x or z) after reset.
rtl-ctrl-bench:    $(RTL_BUILD)/tb_akerin_ctrl.vvp
rtl-lockdet-bench: $(RTL_BUILD)/tb_akerin_lockdet.vvp
rtl-bench:         $(RTL_BUILD)/tb_akerin_bandcal.vvp
rtl-ctrl-reset:    $(RTL_BUILD)/tb_akerin_ctrl_reset.vvp
rtl-reset:         $(RTL_BUILD)/tb_akerin_bandcal_reset.vvp

rtl-ctrl-bench rtl-lockdet-bench rtl-bench rtl-ctrl-reset rtl-reset:
	set -o pipefail; $(VVP) -n $< | tee $(basename $<).log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(basename $<).log
	@case $< in *_reset.vvp) grep -Eq '^reset_unknowns = 0$$' $(basename $<).log;; esac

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
