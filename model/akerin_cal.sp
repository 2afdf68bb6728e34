* ---- logic: the RTL band search (rtl/akerin_bandcal.sv) as one d_cosim instance, ports as rtl/README.md:
*      inputs {ref fb rst_n start}, outputs {band2 band1 band0 hold pump_en cal_done cal_fail}, MSB first.
*      rst_n is low from t = 0 and released at ${t_release} s; start is held at 1, so the search begins
*      at the release; en is 1 throughout (the bias starts with the reset release, architecture "Logic").
Vrst rst_a 0 PWL(0 0 ${t_release} 0 ${t_release_end} {vdd})
arst_in [rst_a] [rstn_d] ref_bridge
astart start_d pull_one
aen en_d pull_one
abandcal [ref_d fb_d rstn_d start_d] [band2_d band1_d band0_d hold_d pump_en_d cal_done_d cal_fail_d]
+ akerin_cal
.model akerin_cal d_cosim ${cal_sim} delay=10e-12
