# Akerin driver and whole-logic d_cosim library
SHELL := /bin/bash

SW_MK    := $(lastword $(MAKEFILE_LIST))
SW_ROOT  := $(abspath $(dir $(SW_MK))..)
SW_SRC   := $(SW_ROOT)/sw
SW_BUILD ?= $(SW_ROOT)/build/sw

CXX       ?= g++
VERILATOR ?= verilator
NGSPICE   ?= ngspice
SW_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -fPIC

# ngspice's d_cosim shim and its headers, as vlnggen finds them in the install
SW_SHIM_DIR ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/src)

SW_DRIVER_CPP := $(SW_SRC)/akerin_pll.cpp $(SW_SRC)/akerin_scenarios.cpp
SW_DRIVER_H   := $(wildcard $(SW_SRC)/*.h)
SW_DPI_CPP    := $(SW_SRC)/akerin_dpi.cpp

# akerin_ctrl and its modules, package first; the band search's own cosim top is left out
SW_CTRL_SV ?= $(SW_ROOT)/rtl/akerin_pkg.sv \
  $(filter-out %/akerin_pkg.sv %/akerin_cal_cosim.sv %/akerin_ctrl_cosim.sv,$(wildcard $(SW_ROOT)/rtl/*.sv))
SW_COSIM_SV := $(SW_ROOT)/rtl/akerin_ctrl_cosim.sv $(SW_CTRL_SV)

SW_OBJ := $(SW_BUILD)/obj

.PHONY: sw sw-test sw-cosim sw-cosim-test sw-clean

# driver library and its host test
sw: $(SW_BUILD)/libakerin_sw.a $(SW_BUILD)/akerin_sw_test

$(SW_OBJ)/%.o: $(SW_SRC)/%.cpp $(SW_DRIVER_H) $(SW_MK)
	@mkdir -p $(SW_OBJ)
	$(CXX) $(SW_CXXFLAGS) -c $< -o $@

$(SW_BUILD)/libakerin_sw.a: $(SW_OBJ)/akerin_pll.o $(SW_OBJ)/akerin_scenarios.o
	ar rcs $@ $^

$(SW_BUILD)/akerin_sw_test: $(SW_OBJ)/akerin_sw_test.o $(SW_BUILD)/libakerin_sw.a
	$(CXX) $(SW_CXXFLAGS) $^ -o $@

sw-test: $(SW_BUILD)/akerin_sw_test
	$<

# Do what ngspice's vlnggen does, and link the driver in as well: vlnggen links only Verilator's and
# the shim's objects, so it would leave the DPI driver out.
SW_VL := $(SW_BUILD)/vlng
$(SW_BUILD)/akerin_ctrl_cosim.so: $(SW_COSIM_SV) $(SW_DRIVER_CPP) $(SW_DPI_CPP) $(SW_DRIVER_H) $(SW_MK)
	rm -rf $(SW_VL) && mkdir -p $(SW_VL)
	$(VERILATOR) --Mdir $(SW_VL) --prefix Vlng --CFLAGS -fpic --cc --top-module akerin_ctrl_cosim \
	  $(SW_COSIM_SV) > $(SW_BUILD)/verilate.log 2>&1 || { cat $(SW_BUILD)/verilate.log; exit 1; }
	for pair in IN:inputs OUT:outputs INOUT:inouts; do \
	  file=$(SW_VL)/$${pair#*:}.h; echo "/* Generated from Vlng.h */" > $$file; \
	  sed -n -E "s/^.*VL_$${pair%:*}([0-9]*)\(&([A-Za-z0-9_]+),([0-9]+),([0-9]+)\).*$$/VL_DATA(\1,\2,\3,\4)/p" \
	    $(SW_VL)/Vlng.h >> $$file; done
	@test -s $(SW_VL)/inputs.h && grep -q VL_DATA $(SW_VL)/inputs.h && grep -q VL_DATA $(SW_VL)/outputs.h \
	  || { echo "sw.mk: no port table parsed from Vlng.h"; exit 1; }
	$(VERILATOR) --Mdir $(SW_VL) --prefix Vlng --CFLAGS -fpic --CFLAGS -I$(SW_SHIM_DIR) \
	  --CFLAGS -I$(SW_SRC) --CFLAGS -std=c++17 --cc --build --exe --top-module akerin_ctrl_cosim \
	  $(SW_SHIM_DIR)/verilator_main.cpp $(SW_SHIM_DIR)/verilator_shim.cpp \
	  $(SW_DRIVER_CPP) $(SW_DPI_CPP) $(SW_COSIM_SV) > $(SW_BUILD)/build.log 2>&1 \
	  || { tail -40 $(SW_BUILD)/build.log; exit 1; }
	$(CXX) --shared $(SW_VL)/verilator_shim.o $(SW_VL)/akerin_dpi.o $(SW_VL)/akerin_pll.o \
	  $(SW_VL)/akerin_scenarios.o $(SW_VL)/verilated.o $(SW_VL)/verilated_dpi.o \
	  $(SW_VL)/verilated_threads.o $(SW_VL)/Vlng__ALL.a -pthread -o $@

# akerin_ctrl, its bus master and the driver as one d_cosim library
sw-cosim: $(SW_BUILD)/akerin_ctrl_cosim.so

# ngspice can exit 0 on a failed deck, so both the deck's verdict line and the driver's log are
# required.
sw-cosim-test: $(SW_BUILD)/akerin_ctrl_cosim.so
	cd $(SW_BUILD) && AKERIN_SW_SCENARIO=power_up_16 AKERIN_SW_LOG=cosim_ctrl_sw.log \
	  $(NGSPICE) -b $(SW_ROOT)/tests/rtl/akerin_ctrl_cosim.cir > cosim_ctrl.log 2>&1 || { cat cosim_ctrl.log; exit 1; }
	@cat $(SW_BUILD)/cosim_ctrl_sw.log
	@grep -q '^ctrl cosim: driver passed, locked; 1 passed, 0 failed' $(SW_BUILD)/cosim_ctrl.log
	@grep -q '^scenario power_up_16: pass' $(SW_BUILD)/cosim_ctrl_sw.log

sw-clean:
	rm -rf $(SW_BUILD)
