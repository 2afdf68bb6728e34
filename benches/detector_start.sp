Akerin detector bench: power-up of the nominal cells, the starting guess of every run's operating point
* start.inc holds the corner header, the nominal cell netlist, the run's parameters and the clock sources
.include start.inc

* supply and static controls from 0 V, each through 1 kOhm
* hold is high first, so that the bias's gate filter follows its amplifier, then low as in lock. pump_en
* rises at tpump, ahead of the warm-up cycle.
Vdd   vdd 0 pwl(0 0 1n {vdd})
Vens  ens 0 pwl(0 0 1n {vdd})
Ren   ens en 1k
Cen   en 0 20f
Vhs   hs 0 pwl(0 0 1n {vdd} {thold} {vdd} {thold+20p} 0)
Rh    hs hold 1k
Ch    hold 0 20f
Vhbs  hbs 0 pwl(0 0 {thold} 0 {thold+20p} {vdd})
Rhb   hbs holdb 1k
Chb   holdb 0 20f
Vpes  pes 0 pwl(0 0 {tpump} 0 {tpump+20p} {vdd})
Rpe   pes pump_en 1k
Cpe   pump_en 0 20f
Vc2s  c2s 0 pwl(0 0 1n {vdd*icp2})
Rc2   c2s icp2 1k
Cc2   icp2 0 20f
Vc1s  c1s 0 pwl(0 0 1n {vdd*icp1})
Rc1   c1s icp1 1k
Cc1   icp1 0 20f
Vc0s  c0s 0 pwl(0 0 1n {vdd*icp0})
Rc0   c0s icp0 1k
Cc0   icp0 0 20f

* reference and feedback (Vrs, Vfs in start.inc) low until the warm-up cycle, then one cycle a level
Nri_n ref rs 0 0 nmos_lvt l=20n nfin=3
Nri_p ref rs vdd vdd pmos_lvt l=20n nfin=3
Nfi_n fb fs 0 0 nmos_lvt l=20n nfin=3
Nfi_p fb fs vdd vdd pmos_lvt l=20n nfin=3
Cref  ref 0 {cwire}
Cfb   fb 0 {cwire}

* the detector deck's blocks
xbias vdd 0 en hold vbn vbp iub iu_vco vmid akerin_bias
Viu   iub iu_cp 0
xpfd  vdd 0 ref fb pump_en up upb dn dnb akerin_pfd
xcp   vdd 0 up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl akerin_cp
xlpf  vdd 0 vctrl vmid hold holdb akerin_lpf
xvco  vdd 0 venc vctrl 0 0 0 vbn iu_vco ck akerin_vco
Vvenc venc 0 0

* vctrl and C1's node at each level in turn
Vforce vctrl 0 pwl(0 {level1} {tstep2} {level1} {tstep2+20p} {level2} {tstep3} {level2} {tstep3+20p} {level3})
Vc1   xlpf.nz 0 pwl(0 {level1} {tstep2} {level1} {tstep2+20p} {level2} {tstep3} {level2} {tstep3+20p} {level3})

* Start the bias's enable delay at vdd. Its RC (about 200 ns) would otherwise still hold the gate filter's
* bypass at the run's end, far from the operating point. hold keeps the bypass on for the start instead.
.ic v(xbias.den)={vdd}

* Write only every tsample (interp): each level's state is read from the row at its state time.
.options method=trap reltol=1e-4 chgtol=1e-16 interp
.tran {tsample} {tend} 0 {maxstep} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata start.tsv i(Viu) v(vmid) v(iu_cp)
wrdata state.tsv all
.endc
.end
