Akerin block fit: the detector loaded by the pump, clocks through 200 Ohm, vctrl held at vmid
* case.inc holds the corner header, the cell netlist, the run's parameters, the two clock sources and,
* for the clocked run, the power-up's state as .ic lines
.include case.inc
.csparam powerup={powerup}
.csparam tstop={tstop}
.csparam tstart={tstart}
.csparam tmax={tmax}

* supply and static controls, ramped from 0 V over tramp in the power-up and at their levels from t = 0
* in the clocked run, each through 1 kOhm
* Every control node carries 20 fF of wire: a gate-only node behind 1 kOhm makes trap ring and stall
* the time step.
Vdd vdd 0 pwl(0 {vdd*(1-powerup)} {tramp} {vdd})
Ven en_s 0 pwl(0 {vdd*(1-powerup)} {tramp} {vdd})
Ren en_s en 1k
Cwen en 0 20f
Vhold hold_s 0 pwl(0 {vdd*(1-powerup)} {tramp} {vdd})
Rhold hold_s hold 1k
Cwhold hold 0 20f
Vpump_en pump_en_s 0 pwl(0 {vdd*(1-powerup)} {tramp} {vdd})
Rpump_en pump_en_s pump_en 1k
Cwpump_en pump_en 0 20f
Vicp2 icp2_s 0 pwl(0 {vdd*icp2*(1-powerup)} {tramp} {vdd*icp2})
Ricp2 icp2_s icp2 1k
Cwicp2 icp2 0 20f
Vicp1 icp1_s 0 pwl(0 {vdd*icp1*(1-powerup)} {tramp} {vdd*icp1})
Ricp1 icp1_s icp1 1k
Cwicp1 icp1 0 20f
Vicp0 icp0_s 0 pwl(0 {vdd*icp0*(1-powerup)} {tramp} {vdd*icp0})
Ricp0 icp0_s icp0 1k
Cwicp0 icp0 0 20f

* clocks, from Vref and Vfb in case.inc
Rref ref_s ref 200
Cwref ref 0 20f
Rfb fb_s fb 200
Cwfb fb 0 20f

* bias, detector and pump
xbias vdd 0 en hold vbn vbp iu_cp iu_vco vmid akerin_bias
* the VCO's input diode as iu_vco's load
Nvd iu_vco iu_vco 0 0 nmos_lvt l=40n nfin=24
xpfd vdd 0 ref fb pump_en up upb dn dnb akerin_pfd
xcp vdd 0 up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl akerin_cp
Vctrl vctrl 0 {vmid}

* The power-up runs from 0 V with uic at a long step, because nothing switches fast with the clocks low,
* and writes every node over its end. The clocked run's operating point holds every node at the
* power-up's end state (the .ic lines) and solves the devices' internal nodes.
.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
if powerup eq 1
  * The detector's latches resolve in the supply ramp. With chgtol at its 1e-14 C default, far above the
  * 1e-16 C a node holds, trap stalled there at 0.3 fF of wire (tt, ss_cold, ff_cold).
  option reltol=1e-4 chgtol=1e-16
  tran 10p $&tstop $&tstart $&tmax uic
  wrdata state.tsv all
else
  save v(ref) v(fb) v(up) v(dn)
  tran 1p $&tstop $&tstart $&tmax
  wrdata detector.txt v(ref) v(fb) v(up) v(dn)
end
.endc
.end
