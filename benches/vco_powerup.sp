Akerin VCO power-up: the bias settled with the ring parked
* case.inc holds the corner header and netlist, the selector's ck stage and the run's parameters
.include case.inc

* supplies and controls from 0 V, en low, hold high
* The VCO has its own supply source so that its power is measured apart from the bias and the loads.
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vddv vddv 0 pwl(0 0 {tramp} {vdd})
Vens ens 0 pwl(0 0 {tramp} {vdd})
Ren 0 en 1k
Rbe ens ben 1k
Rho ens hold 1k
Vvcs vcs 0 {vctrl0}
Rvc vcs vctrl 1k
Vb2s b2s 0 {bit2}
Rb2 b2s band2 1k
Vb1s b1s 0 {bit1}
Rb1 b1s band1 1k
Vb0s b0s 0 {bit0}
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

* Ramp from 0 V with uic and park the ring, so that the step can be 25 times the table's.
* Set reltol to 1e-4 and chgtol far under its 1e-14 C default: a node here holds about 1e-16 C, and with
* the defaults trap stalls on node en in the supply ramp when R and C are at x0.8 or x1.2.
* Run gear: with 0.3 fF of wire trap stalled 5.7 ns after the ramp at ss_hot, while a prescaler node
* leaked down with ck parked.
.options method=gear interp reltol=1e-4 chgtol=1e-16
.tran 1n {tstop} {tstart} {tmax} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata tail.tsv v(vmid) i(Viu)
set filetype=ascii
write nodes.raw
.endc
.end
