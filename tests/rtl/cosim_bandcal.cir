band search d_cosim library (Verilator build) against a banded digital oscillator
* Run from build/rtl (relative library path).
.model akerin_cal d_cosim simulation="./akerin_cal_cosim.so" delay=10e-12
.include cosim_bandcal.inc
.end
