Akerin loop bench: the whole loop on transistors, resumed from the open run, reference phase step
* case.inc holds the corner header, the merged cells, the loop's wiring, the stop and step, the band,
* code and ratio bits, the detector's enable time, the stepped reference (Vref) and the open run's
* last node voltages as .ic lines
.include case.inc

* supply
Vdd vdd 0 {vdd}

* the logic's outputs and the released reset, each through 1 kOhm (own supply, not in power)
Ven en_s 0 {vdd}
Ren en_s en 1k
Vhold hold_s 0 0
Rhold hold_s hold 1k
Vholdb holdb_s 0 {vdd}
Rholdb holdb_s holdb 1k
Vsel_vco sel_vco_s 0 {vdd}
Rsel_vco sel_vco_s sel_vco 1k
Vband2 band2_s 0 {vdd*band2}
Rband2 band2_s band2 1k
Vband1 band1_s 0 {vdd*band1}
Rband1 band1_s band1 1k
Vband0 band0_s 0 {vdd*band0}
Rband0 band0_s band0 1k
Vicp2 icp2_s 0 {vdd*icp2}
Ricp2 icp2_s icp2 1k
Vicp1 icp1_s 0 {vdd*icp1}
Ricp1 icp1_s icp1 1k
Vicp0 icp0_s 0 {vdd*icp0}
Ricp0 icp0_s icp0 1k
Vm4 m4_s 0 {vdd*m4}
Rm4 m4_s m4 1k
Vs1 s1_s 0 {vdd*s1}
Rs1 s1_s s1 1k
Vs0 s0_s 0 {vdd*s0}
Rs0 s0_s s0 1k
Vpump_en pump_en_s 0 pwl(0 0 {ton} 0 {ton+20p} {vdd})
Rpump_en pump_en_s pump_en 1k
Vrst rst_n_s 0 {vdd}
Rrst rst_n_s rst_n 1k

* reference from Vref in case.inc
Rref ref_s ref 200

* loop and its 20 fF output load
xpll vdd 0 ref rst_n en hold holdb pump_en band2 band1 band0 icp2 icp1 icp0 m4 s1 s0
+ sel_vco out vctrl ck fb akerin_pll
Cload out 0 20f

* the supply's node, held with the others at the operating point
.ic v(vdd)={vdd}
.save v(ref) v(fb) v(ck) v(vctrl) i(Vdd)
* The operating point holds every node at its .ic value and solves the transistors' internal nodes:
* with uic those would start at 0 V and kick vctrl by 4 mV.
.tran 1p {tstop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
run
wrdata tr.txt v(ref) v(fb) v(ck) v(vctrl) i(Vdd)
.endc
.end
