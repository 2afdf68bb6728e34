* ---- logic: the RTL band search as one d_cosim instance, vectors MSB first
*      start and en held at 1, so the search begins at the reset release (${t_release} s)
Vrst rst_a 0 PWL(0 0 ${t_release} 0 ${t_release_end} {vdd})
arst_in [rst_a] [rstn_d] ref_bridge
astart start_d pull_one
aen en_d pull_one
abandcal [ref_d fb_d rstn_d start_d] [band2_d band1_d band0_d hold_d pump_en_d cal_done_d cal_fail_d]
+ akerin_cal
.model akerin_cal d_cosim ${cal_sim} delay=10e-12
