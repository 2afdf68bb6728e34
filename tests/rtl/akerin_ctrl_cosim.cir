Akerin logic with its bring-up driver against a banded digital ring
* Run from build/sw (relative library path) with AKERIN_SW_SCENARIO set.

.param vdd=0.7

* reference and ring as digital oscillators with 1 ps edges
* Band 5 runs at exactly 16 x 312.5 MHz, so the search must end there and every lock window counts 32.
vconst cst 0 0
aref cst ref_d ref_osc
.model ref_osc d_osc cntl_array=[-1 1] freq_array=[312.5e6 312.5e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12
aband [band2_d band1_d band0_d] [b2 b1 b0] code_dac
.model code_dac dac_bridge out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12
bcode code 0 v = 4*v(b2) + 2*v(b1) + v(b0)
aring code ck_d ring_osc
.model ring_osc d_osc cntl_array=[0 1 2 3 4 5 6 7]
+ freq_array=[2.596843e9 2.960401e9 3.374858e9 3.847338e9 4.385965e9 5.0e9 5.7e9 6.498e9]
+ duty_cycle=0.5 init_phase=90 rise_delay=1e-12 fall_delay=1e-12

* the host's own clock, 100 MHz: the driver's timer
ahost cst host_d host_osc
.model host_osc d_osc cntl_array=[-1 1] freq_array=[100e6 100e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12

* reset low for 10 ns
vrst rst_a 0 pwl(0 0 10n 0 10.02n {vdd})
arst [rst_a] [rstn_d] rst_bridge
.model rst_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* the whole logic, its divider and the driver
actrl [ref_d fb_d ck_d host_d rstn_d]
+ [fbdiv_d band2_d band1_d band0_d icp2_d icp1_d icp0_d m4_d s1_d s0_d en_d hold_d pump_en_d sel_vco_d
+ locked_d lol_d lor_d cal_fail_d sw_done_d sw_pass_d] akerin_ctrl
.model akerin_ctrl d_cosim simulation="./akerin_ctrl_cosim.so" delay=10e-12
afb fbdiv_d fb_d fb_delay
.model fb_delay d_buffer rise_delay=20e-12 fall_delay=20e-12

* driver's verdict to the analog side
aflag [sw_done_d sw_pass_d locked_d] [done pass locked] flag_dac
.model flag_dac dac_bridge out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12
rdone done 0 1meg
rpass pass 0 1meg
rlocked locked 0 1meg

.tran 100p 4u

.control
stop when v(done) > 0.5
run
let last = length(time) - 1
let finished = done[last] gt 0.5
let passed = pass[last] gt 0.5
let lock_flag = locked[last] gt 0.5
let t_done_us = time[last] * 1e6
print finished passed lock_flag t_done_us
if finished and passed and lock_flag
  echo "ctrl cosim: driver passed, locked; 1 passed, 0 failed"
  quit 0
else
  echo "ctrl cosim: driver did not pass; 0 passed, 1 failed"
  quit 1
end
.endc
.end
