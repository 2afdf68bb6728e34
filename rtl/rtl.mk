# rtl.mk: the logic's build and tests (included by the top Makefile; `make -f rtl/rtl.mk TARGET` works too).
#   make rtl             the band search's d_cosim libraries in build/rtl/, from source:
#                          akerin_cal_cosim.so  (Verilator, through ngspice's vlnggen script)
#                          akerin_cal_cosim.vvp (Icarus, for d_cosim simulation="ivlng")
#   make rtl-test        the Icarus bench of the band search, the reset test, and the d_cosim decks
#   make rtl-lint        Verilator lint of the RTL, all warnings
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

# The band search and its d_cosim top (one input and one output vector).
RTL_CAL_SV := $(RTL_SRC)/akerin_cal_cosim.sv $(RTL_SRC)/akerin_bandcal.sv

.PHONY: rtl rtl-test rtl-lint rtl-bench rtl-reset rtl-cosim-test rtl-clean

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
	$(VERILATOR) --lint-only -Wall --top-module akerin_cal_cosim $(RTL_CAL_SV)

rtl-test: rtl-lint rtl-bench rtl-reset rtl-cosim-test

# Self-checking bench: one line a case, then "N passed, N failed"; vvp exits non-zero on a failure.
rtl-bench: $(RTL_TEST)/tb_akerin_bandcal.sv $(RTL_SRC)/akerin_bandcal.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_akerin_bandcal -o $(RTL_BUILD)/tb_akerin_bandcal.vvp $^
	set -o pipefail; $(VVP) -n $(RTL_BUILD)/tb_akerin_bandcal.vvp | tee $(RTL_BUILD)/tb_akerin_bandcal.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(RTL_BUILD)/tb_akerin_bandcal.log

# Reset test: fails on any unknown (x or z) output after reset.
rtl-reset: $(RTL_TEST)/tb_akerin_bandcal_reset.sv $(RTL_SRC)/akerin_bandcal.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_akerin_bandcal_reset -o $(RTL_BUILD)/tb_akerin_bandcal_reset.vvp $^
	set -o pipefail; $(VVP) -n $(RTL_BUILD)/tb_akerin_bandcal_reset.vvp | tee $(RTL_BUILD)/tb_akerin_bandcal_reset.log
	@grep -Eq '^reset_unknowns = 0$$' $(RTL_BUILD)/tb_akerin_bandcal_reset.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(RTL_BUILD)/tb_akerin_bandcal_reset.log

# The libraries loaded by ngspice's d_cosim in a small deck (run from build/rtl: relative library paths).
rtl-cosim-test: rtl
	cd $(RTL_BUILD) && set -o pipefail && \
	  $(NGSPICE) -b $(RTL_TEST)/cosim_bandcal.cir 2>&1 | tee cosim_bandcal.log | grep -E '^(cosim|band_code|t_done_ns)'
	cd $(RTL_BUILD) && set -o pipefail && \
	  $(NGSPICE) -b $(RTL_TEST)/cosim_bandcal_icarus.cir 2>&1 | tee cosim_bandcal_icarus.log | grep -E '^(cosim|band_code|t_done_ns)'

rtl-clean:
	rm -rf $(RTL_BUILD)
