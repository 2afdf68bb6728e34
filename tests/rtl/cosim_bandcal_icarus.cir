band search d_cosim (Icarus build) against a banded digital oscillator
* Run from build/rtl (relative library path).
.model akerin_cal d_cosim simulation="ivlng" sim_args=["./akerin_cal_cosim.vvp"] delay=10e-12
.include cosim_bandcal.inc
.end
