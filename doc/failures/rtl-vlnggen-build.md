# rtl: the Verilator d_cosim build (vlnggen) fails quietly

Runs: `ngspice vlnggen` run directly in an empty folder, then `make -f rtl/rtl.mk rtl`.

What failed, twice:
1. `ngspice vlnggen rtl/... --top-module akerin_cal_cosim` printed "unrecognized option" and Verilator
   "cannot find file containing module", yet ngspice exited 0 and left no library.
2. With the options after `--`, the build worked but the library was named `.so`: vlnggen names its
   output after the first argument ending in `.v`, and the sources end in `.sv`.

Cause: ngspice parses options before the script's arguments, and an ngspice script's failure does not
reach the exit code.

Fix (rtl/rtl.mk): `ngspice vlnggen -- --top-module akerin_cal_cosim <sources>` in a fresh folder
build/rtl/vlnggen, with stdin from /dev/null; the recipe then requires the file `.so` to exist, prints
the log if not, and renames it to build/rtl/akerin_cal_cosim.so.
