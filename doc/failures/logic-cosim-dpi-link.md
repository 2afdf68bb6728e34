# Logic: ngspice's vlnggen can't build a library with a DPI driver

**Runs:** `ngspice vlnggen` on rtl/akerin_ctrl_cosim.sv with the C++ driver's sources among its
arguments, and a read of the script (share/ngspice/scripts/vlnggen in the ngspice install).

**Cause:** vlnggen passes every argument to Verilator, which compiles C++ sources given with `--exe`
into the executable it links, but the script then links the shared library itself from a fixed list:
ngspice's shim, verilated.o, verilated_threads.o and Vlng__ALL.a. The driver's objects and
verilated_dpi.o are left out, so the library would load with akerin_sw_cycle undefined.

**Fix:** the rule in sw/sw.mk does what the script does (Verilate with the prefix Vlng, write the
inputs.h, outputs.h and inouts.h port tables from Vlng.h, compile ngspice's installed
verilator_main.cpp and verilator_shim.cpp with the model) and links the driver's objects and
verilated_dpi.o into build/sw/akerin_ctrl_cosim.so as well. The rule stops when it parses no port
table, and `nm -D` on the library shows akerin_sw_cycle and Cosim_setup defined.
