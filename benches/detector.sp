Akerin detector bench: pump net charge of one cycle at a ref-to-fb offset, one level, code and mismatch seed
* case.inc holds the corner header, the seed's cell netlist, the run's parameters, the clock sources
* and the nominal power-up's node voltages
.include case.inc

* supply and static controls at their lock levels (hold low, pump_en high), each through 1 kOhm
Vdd   vdd 0 {vdd}
Vens  ens 0 {vdd}
Ren   ens en 1k
Cen   en 0 20f
Vhs   hs 0 0
Rh    hs hold 1k
Ch    hold 0 20f
Vhbs  hbs 0 {vdd}
Rhb   hbs holdb 1k
Chb   holdb 0 20f
Vpes  pes 0 {vdd}
Rpe   pes pump_en 1k
Cpe   pump_en 0 20f
Vc2s  c2s 0 {vdd*icp2}
Rc2   c2s icp2 1k
Cc2   icp2 0 20f
Vc1s  c1s 0 {vdd*icp1}
Rc1   c1s icp1 1k
Cc1   icp1 0 20f
Vc0s  c0s 0 {vdd*icp0}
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
xbias vdd 0 en hold vbn vbp iub iu_vco vmid akerin_bias
Viu   iub iu_cp 0                                  $ I_u probe, read at t = 0
xpfd  vdd 0 ref fb pump_en up upb dn dnb akerin_pfd
xcp   vdd 0 up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl akerin_cp
xlpf  vdd 0 vctrl vmid hold holdb akerin_lpf
xvco  vdd 0 venc vctrl 0 0 0 vbn iu_vco ck akerin_vco
Vvenc venc 0 0

* hold vctrl at the level: the source takes the net charge of everything on the node
Vforce vctrl 0 {level}

* Hold C1's node at the same level, as it sits in lock, so that R carries no current through Vforce.
Vc1   xlpf.nz 0 {level}

* Set chgtol far under its 1e-14 C default: a node here holds about 1e-16 C, so the default lets trap
* take 10 ps steps through a latch's switching, and the run then stops on "timestep too small".
* Start from the operating point (no uic). case.inc holds the latches and the parked ring by .ic, guesses
* the rest by .nodeset, sets reltol for the operating point and the first 0.3 ns and the run's reltol
* after them (reltol_run), and sets the method: trap for a cycle, gear for the clock-free settling run.
.options chgtol=1e-16
.tran 100p {tend} 0 {maxstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* Continue at reltol_run (3e-4 for a cycle) once the operating point is found. The operating point
* needs the tight reltol: at 1e-4 it leaves rx up to 1 uV off, which Crx turns into up to 0.8 aC in
* the window. Write every node there (op.ic, the guess of the level's other runs) and at the end
* (end.ic, the settling run's state).
stop when time > 0.3n
run
wrnodev op.ic
option reltol=$&reltol_run
delete all
resume
wrnodev end.ic
wrdata charge.tsv i(Vforce) v(iu_cp) i(Viu) v(vmid)
.endc
.end
