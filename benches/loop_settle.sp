Akerin loop bench: the bias, detector and pump alone, settling from the power-up's state
* case.inc holds the corner header, the merged cells, the stop and step, the code, vstart, the saved
* probes and the power-up's state as .ic lines
.include case.inc

* supply and the lock's static controls, each through 1 kOhm with 20 fF of wire
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Ren en_s en 1k
Cwen en 0 20f
Vhold hold_s 0 0
Rhold hold_s hold 1k
Cwhold hold 0 20f
Vpump_en pump_en_s 0 {vdd}
Rpump_en pump_en_s pump_en 1k
Cwpump_en pump_en 0 20f
Vicp2 icp2_s 0 {vdd*icp2}
Ricp2 icp2_s icp2 1k
Cwicp2 icp2 0 20f
Vicp1 icp1_s 0 {vdd*icp1}
Ricp1 icp1_s icp1 1k
Cwicp1 icp1 0 20f
Vicp0 icp0_s 0 {vdd*icp0}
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

* Write every saved vector: the .save lines in case.inc name the probes.
.options method=trap
.tran 10p {tstop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata state.txt all
.endc
.end
