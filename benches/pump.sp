Akerin pump bench: pump into the filter at each control level, held by a forcing conductance or free
* case.inc holds the corner header, the cell netlist, the case's parameters, the clock sources, the
* forcing gate (1 holds vctrl at the level, 0 leaves it free), the analysis and, in a run from the
* power-up, the power-up's node voltages
.include case.inc
.csparam powerup={powerup}

* supply and static controls, each through 1 kOhm with 20 ps edges
* The power-up ramps them from 0 V (vstart = 0, hold high until thold); a run from its state starts
* with them at their lock levels (vstart = vdd, hold low).
Vdd   vdd 0 pwl(0 {vstart} 1n {vdd})
Vens  ens 0 pwl(0 {vstart} 1n {vdd})
Ren   ens en 1k
Cen   en 0 20f
Vhs   hs 0 pwl(0 0 1n {vdd*powerup} {thold} {vdd*powerup} {thold+20p} 0)
Rh    hs hold 1k
Ch    hold 0 20f
Vhbs  hbs 0 pwl(0 {vstart} {thold} {vstart} {thold+20p} {vdd})
Rhb   hbs holdb 1k
Chb   holdb 0 20f
Vpes  pes 0 pwl(0 0 {tpump} 0 {tpump+20p} {vdd})
Rpe   pes pump_en 1k
Cpe   pump_en 0 20f
Vc2s  c2s 0 pwl(0 {vstart*icp2} 0.2n {vdd*icp2})
Rc2   c2s icp2 1k
Cc2   icp2 0 20f
Vc1s  c1s 0 pwl(0 {vstart*icp1} 0.2n {vdd*icp1})
Rc1   c1s icp1 1k
Cc1   icp1 0 20f
Vc0s  c0s 0 pwl(0 {vstart*icp0} 0.2n {vdd*icp0})
Rc0   c0s icp0 1k
Cc0   icp0 0 20f

* reference and feedback: sources with 20 ps edges into a 3-fin inverter each
Nri_n ref rs 0 0 nmos_lvt l=20n nfin=3
Nri_p ref rs vdd vdd pmos_lvt l=20n nfin=3
Nfi_n fb fs 0 0 nmos_lvt l=20n nfin=3
Nfi_p fb fs vdd vdd pmos_lvt l=20n nfin=3
Cref  ref 0 {cwire}
Cfb   fb 0 {cwire}

* detector, pump, filter with its hold gate, bias with vmid, and the VCO's input (ring stopped)
xbias vdd 0 en hold vbn vbp iu_cp iu_vco vmid akerin_bias
xpfd  vdd 0 ref fb pump_en up upb dn dnb akerin_pfd
xcp   vdd 0 up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl akerin_cp
xlpf  vdd 0 vctrl vmid hold holdb akerin_lpf
xvco  vdd 0 venc vctrl 0 0 0 vbn iu_vco ck akerin_vco
Vvenc venc 0 0

* control level, stepped between the cycles
Vlev  lev 0 pwl(0 {level1} {tstep2} {level1} {tstep2+20p} {level2} {tstep3} {level2} {tstep3+20p} {level3})

* Hold C1's node at the level, as it sits in lock: at fref C1 is 25 Ohm against R's 5 kOhm, and a
* free C1 would take 100 ns to follow each step.
Vc1   xlpf.nz lev 0

* forcing conductance on vctrl while gate = 1; it carries no current at all while gate = 0
Bforce fn 0 I = {gforce} * v(gate) * (v(fn) - v(lev))
Vfam  vctrl fn 0

* Set chgtol far under its 1e-14 C default: a node here holds about 1e-16 C, so the default lets trap
* take 10 ps steps through a latch's switching, and the run then stops on "timestep too small".
* The .tran line is in case.inc: the power-up runs with uic, a run from its state from the operating
* point with every node held at the power-up's voltage.
.options method=trap reltol=1e-4 chgtol=1e-16
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
if powerup
  wrdata state.tsv all
else
  wrdata pump.tsv i(Vfam) v(vctrl)
end
.endc
.end
