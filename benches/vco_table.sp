Akerin VCO ring table: bands and vctrl stepped in one run
* case.inc holds the corner header and netlist, the selector's ck stage, the run's parameters, the
* vctrl and band sources and the power-up's node voltages
.include case.inc

* supplies and static controls, en and hold high
* The VCO has its own supply source so that its power is measured apart from the bias and the loads.
* The vctrl and band sources (Vvcs, Vb2s, Vb1s, Vb0s) step in case.inc.
Vdd vdd 0 {vdd}
Vddv vddv 0 {vdd}
Vens ens 0 {vdd}
Ren ens en 1k
Rbe ens ben 1k
Rho ens hold 1k
Rvc vcs vctrl 1k
Rb2 b2s band2 1k
Rb1 b1s band1 1k
Rb0 b0s band0 1k

* wire on every driven control node
* A node of gate capacitance alone behind 1 kOhm (tau ~ 0.1..1 ps, far under the time step) made trap
* ring and stalled the time step at ff_cold, so each carries 20 fF.
Cwen en 0 20f
Cwbe ben 0 20f
Cwho hold 0 20f
Cwvc vctrl 0 20f
Cwb2 band2 0 20f
Cwb1 band1 0 20f
Cwb0 band0 0 20f

* bias block, pump input as a diode
xbias vdd 0 ben hold vbn vbp iu_cp iu_b vmid akerin_bias
Ncpd iu_cp iu_cp 0 0 nmos_lvt l=40n nfin=4

* VCO behind the I0 ammeter
Viu iu_b iu_vco 0
xvco vddv 0 en vctrl band2 band1 band0 vbn iu_vco ck akerin_vco

* ck loads: the prescaler and the selector's ck stage
xpre vdd 0 ck mcl p akerin_prescaler
Vmc mcl 0 0
xsel vdd 0 ck akerin_selector_ck

* Start from the operating point (no uic). Its .ic lines hold the bias, the loads and the ring where
* the power-up left them, en = 1 solves the VCO's control path, and the transient releases the ring.
.options method=trap
.tran 1p {tstop} 0 {tmax}
* Keep only the vectors written below, so that no step stores the whole circuit.
.save v(ck) v(vctrl) v(vmid) i(Vddv) i(Viu)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata ck.tsv v(ck) v(vctrl) v(vmid) i(Vddv) i(Viu)
.endc
.end
