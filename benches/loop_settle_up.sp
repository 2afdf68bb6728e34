Akerin loop bench: the bias, detector and pump alone, powered up from 0 V at the start vctrl
* case.inc holds the corner header, the merged cells, the ramp, the stop time, the code and vstart
.include case.inc

* supply and the lock's static controls, ramped over tramp, each through 1 kOhm with 20 fF of wire
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Ven en_s 0 pwl(0 0 {tramp} {vdd})
Ren en_s en 1k
Cwen en 0 20f
Vhold hold_s 0 pwl(0 0 {tramp} 0)
Rhold hold_s hold 1k
Cwhold hold 0 20f
Vpump_en pump_en_s 0 pwl(0 0 {tramp} {vdd})
Rpump_en pump_en_s pump_en 1k
Cwpump_en pump_en 0 20f
Vicp2 icp2_s 0 pwl(0 0 {tramp} {vdd*icp2})
Ricp2 icp2_s icp2 1k
Cwicp2 icp2 0 20f
Vicp1 icp1_s 0 pwl(0 0 {tramp} {vdd*icp1})
Ricp1 icp1_s icp1 1k
Cwicp1 icp1 0 20f
Vicp0 icp0_s 0 pwl(0 0 {tramp} {vdd*icp0})
Ricp0 icp0_s icp0 1k
Cwicp0 icp0 0 20f

* clocks low, vctrl held at the start voltage
Vref ref 0 0
Vfb fb 0 0
Vctrl vctrl 0 {vstart}

* blocks
xb vdd 0 en hold vbn vbp iu_cp iu_vco vmid akerin_bias
xp vdd 0 ref fb pump_en up upb dn dnb akerin_pfd
xc vdd 0 up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl akerin_cp
* the VCO's input diode as iu_vco's load
Nvcd iu_vco iu_vco 0 0 nmos_lvt l=40n nfin=48

* Keep 20 ps steps for the power-up alone: the settling run resumes from its state with longer steps.
.options method=trap
.tran 10p {tstop} 0 20p uic
.control
run
wrnodev state.ic
.endc
.end
