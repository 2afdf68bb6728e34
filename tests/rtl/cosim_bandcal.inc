* Band search d_cosim bench body; the calling deck gives the model line of akerin_cal.

.param vdd=0.7

* clocks as digital oscillators (1 ps edges)
vconst cst 0 0
aref cst ref_d akerin_ref
.model akerin_ref d_osc cntl_array=[-1 1] freq_array=[312.5e6 312.5e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12

* fb by band: f(b) = 5.833 GHz / (1 + 0.16 (7 - b)) / 14, so band 5 sits 1 % above the 4.375 GHz
* target and band 4 10 % below (64-cycle counts 40.3 43.5 47.4 52.0 57.7 64.6 73.6 85.3)
aband_a [band2_d band1_d band0_d] [b2 b1 b0] akerin_code_dac
.model akerin_code_dac dac_bridge out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12
bcode code 0 v = 4*v(b2) + 2*v(b1) + v(b0)
afb code fb_d akerin_fb
.model akerin_fb d_osc cntl_array=[0 1 2 3 4 5 6 7]
+ freq_array=[1.965212e8 2.125638e8 2.314583e8 2.540396e8 2.815034e8 3.156250e8 3.591595e8 4.166250e8]
+ duty_cycle=0.5 init_phase=37 rise_delay=1e-12 fall_delay=1e-12

* reset low for 10 ns, start held at 1 (the search begins at reset release)
vrst rst_n 0 pwl(0 0 10n 0 10.02n {vdd})
vstart start 0 {vdd}
actl_in [rst_n start] [rstn_d start_d] akerin_d_in
.model akerin_d_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* the band search
abandcal [ref_d fb_d rstn_d start_d] [band2_d band1_d band0_d hold_d pump_en_d cal_done_d cal_fail_d] akerin_cal

acal_out [band2_d band1_d band0_d hold_d pump_en_d cal_done_d cal_fail_d]
+ [band2 band1 band0 hold pump_en cal_done cal_fail] akerin_d_out
.model akerin_d_out dac_bridge out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12
rload cal_done 0 1meg

.tran 10p 1.5u

.control
run
let last = length(time) - 1
let band_code = (band2[last] gt 0.35)*4 + (band1[last] gt 0.35)*2 + (band0[last] gt 0.35)
meas tran t_hold_on when hold=0.35 rise=1
meas tran t_done when cal_done=0.35 rise=1
let hold_mid = hold[last/2]
print band_code cal_fail[last] hold[last] pump_en[last] hold_mid
let ok = (band_code eq 5) and (cal_fail[last] lt 0.35) and (hold[last] lt 0.35) and (pump_en[last] gt 0.35)
let ok = ok and (hold_mid gt 0.35) and (t_done gt 0.85u) and (t_done lt 1.3u)
let t_done_ns = t_done * 1e9
print t_done_ns
if ok
  echo "cosim: band 5, cal_fail 0, loop released; 1 passed, 0 failed"
  quit 0
else
  echo "cosim: wrong result; 0 passed, 1 failed"
  quit 1
end
.endc
