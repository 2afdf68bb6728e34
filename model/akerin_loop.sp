* Akerin behavioural loop: ${title}
* Deck template filled by akerin/model.py (string.Template: each $${name} is a value from the fit).
* Analog: Verilog-A ring (OpenVAF), pump current, the filter's R, C1, C2 as fitted from its block (spread
* included), the vmid hold buffer. Digital (XSPICE): detector, divider; the control logic is ${logic_kind}.
* Every digital delay is set here in ps: the XSPICE default is 1 ns.
.param vdd=${vdd}
.param vmid=${vmid}

Vdd vdd 0 {vdd}

* ---- reference: ideal clock, rising edges at the listed times (0.2 ps ramps, so the bridge sees the
*      crossing within a fraction of a ps); phase-stepped edges are in the list
Vref ref_a 0 PWL(${ref_pwl})
aref [ref_a] [ref_d] ref_bridge
.model ref_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* ---- V-to-I: the ring sees vctrl through the amplifier's pole tau_vi, without loading the filter
*      (a model element: a buffer and a one-pole lag, 1 kOhm and tau_vi/1k, not a circuit resistor)
Evi vci 0 vctrl 0 1
Rvi vci vring 1k
Cvi vring 0 ${c_vi}

* ---- ring: f(vctrl, band) piecewise linear through the tuning table, continuous phase
*      (model/akerin_vco.va): levels v0..v7 [V], f<band>_<level> [GHz]
Nvco vring band2 band1 band0 en_a cki vco_fit
.model vco_fit akerin_vco vdd={vdd} phi0=${phi0}
+ ${vco_table}
* 1 ps RC on the ring output (1 Ohm, 1 pF: 0.7 pC, far above the charge tolerance): its truncation error
* makes the step control place time points on every edge, so the bridge fires within about 0.5 ps of
* the crossing without a 1 ps step everywhere (doc/failures/model-edge-step-control.md)
Rck cki ck 1
Cck ck 0 1p
ack [ck] [ck_d] ck_bridge
.model ck_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

${divider}

* ---- tri-state detector: two resettable flops clocked by ref and fb, data tied high;
*      reset = (up AND dn) OR NOT pump_en, released after the reset delay t_rst
aone one pull_one
.model pull_one d_pullup
*      up and dn keep their own clock-to-output delay (the detector's skew)
aup one ref_d zero pfd_rst up_d up_n pfd_ff_up
adn one fb_d  zero pfd_rst dn_d dn_n pfd_ff_dn
azero zero pull_zero
.model pull_zero d_pulldown
.model pfd_ff_up d_dff clk_delay=${t_up} set_delay=${t_up} reset_delay=${t_clear} ic=0
+ rise_delay=1e-12 fall_delay=1e-12
.model pfd_ff_dn d_dff clk_delay=${t_dn} set_delay=${t_dn} reset_delay=${t_clear} ic=0
+ rise_delay=1e-12 fall_delay=1e-12
aboth [up_d dn_d] both_d pfd_and
.model pfd_and d_and rise_delay=1e-12 fall_delay=1e-12
apen pump_en_d pump_off_d pfd_inv
.model pfd_inv d_inverter rise_delay=1e-12 fall_delay=1e-12
arst [both_d pump_off_d] pfd_rst pfd_or
.model pfd_or d_or rise_delay=${t_rst} fall_delay=1e-12

* ---- detector outputs to the pump: 0..1 levels with real edges
aupdn [up_d dn_d] [up_a dn_a] pump_bridge
.model pump_bridge dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=${t_edge} t_fall=${t_edge}

* ---- pump: source and sink currents against vctrl, each up to its compliance edge
*      Iup(vctrl) and Idn(vctrl) from the pump fit (pwl in vctrl), or constant Icp
Bcp 0 vctrl I = v(up_a)*${i_up} - v(dn_a)*${i_dn}

* ---- filter: series R and C1 to ground, C2 on vctrl
R1 vctrl n1 ${r_filt}
C1 n1 0 ${c1_filt}
C2 vctrl 0 ${c2_filt}

* ---- hold: while hold = 1, the vmid buffer and hold gate's measured current against vctrl (pwl, flat
*      beyond the ends)
Bhold 0 vctrl I = v(hold_a)/vdd * ${i_hold}

* ---- logic levels back to the analog side: band, en and hold at 0/vdd
alev [band2_d band1_d band0_d en_d hold_d] [band2 band1 band0 en_a hold_a] level_bridge
.model level_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12

* ---- observation: edge times are the XSPICE events of ref_d and fb_d (eprint in the control section)

${logic}

.ic v(vctrl)=${vctrl0} v(n1)=${vctrl0} v(vci)=${vctrl0} v(vring)=${vctrl0}
.options method=trap
.tran ${t_print} ${t_stop} 0 ${t_max} uic
.control
set wr_singlescale
set wr_vecnames
run
${post}
.endc
.end
