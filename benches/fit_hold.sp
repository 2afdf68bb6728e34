Akerin block fit: the bias and the filter's hold path over a forced vctrl
* case.inc holds the corner header, the cell netlist, the run's parameters and the vctrl stairs (Vh)
.include case.inc

* supply and static controls, ramped over tramp, each through 1 kOhm with 20 fF of wire
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Ven en_s 0 pwl(0 0 {tramp} {vdd})
Ren en_s en 1k
Cwen en 0 20f
Vhold hold_s 0 pwl(0 0 {tramp} {vdd})
Rhold hold_s hold 1k
Cwhold hold 0 20f
Vholdb holdb_s 0 pwl(0 0 {tramp} 0)
Rholdb holdb_s holdb 1k
Cwholdb holdb 0 20f

* bias
xbias vdd 0 en hold vbn vbp iu_cp iu_vco vmid_b akerin_bias
* the pump's and the VCO's input diodes as the bias outputs' loads
Ncpd iu_cp iu_cp 0 0 nmos_lvt l=40n nfin=4
Nvd iu_vco iu_vco 0 0 nmos_lvt l=40n nfin=24

* ammeter between the vmid buffer and the hold gate
Vm vmid_b vmid 0
xlpf vdd 0 vh vmid hold holdb akerin_lpf

.options method=trap
.tran 1p {tstop} 0 {tmax} uic
* Keep only the vector written below, so that no step stores the whole circuit.
.save i(Vm)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata hold.txt i(Vm)
.endc
.end
