Akerin pump current against vctrl: the power-up whose end state starts the runs from a saved state
* case.inc holds the corner header, the cell netlist, the code, the turn from up to dn, the stop and
* step, hold's fall, and vctrl's schedule (Vvc) of the run that follows
.include case.inc

* supply and static controls
* hold is high first, so that the bias's gate filter follows its amplifier, then low as in the run.
Vdd vdd 0 pwl(0 0 1n {vdd})
Vens ens 0 pwl(0 0 1n {vdd})
Ren ens en 1k
Cen en 0 20f
Vhold hold 0 pwl(0 0 1n {vdd} {thold} {vdd} {thold+20p} 0)
Vic0s ic0s 0 pwl(0 0 0.2n {vdd*icp0})
Ric0 ic0s icp0 1k
Cic0 icp0 0 20f
Vic1s ic1s 0 pwl(0 0 0.2n {vdd*icp1})
Ric1 ic1s icp1 1k
Cic1 icp1 0 20f
Vic2s ic2s 0 pwl(0 0 0.2n {vdd*icp2})
Ric2 ic2s icp2 1k
Cic2 icp2 0 20f

* switch gates, static through 1 kOhm: up on until tturn, then dn on
Vups ups 0 pwl(0 0 0.2n {vdd} {tturn} {vdd} {tturn+20p} 0)
Rup ups up 1k
Cup up 0 20f
Vupbs upbs 0 pwl(0 0 {tturn} 0 {tturn+20p} {vdd})
Rupb upbs upb 1k
Cupb upb 0 20f
Vdns dns 0 pwl(0 0 {tturn} 0 {tturn+20p} {vdd})
Rdn dns dn 1k
Cdn dn 0 20f
Vdnbs dnbs 0 pwl(0 0 0.2n {vdd} {tturn} {vdd} {tturn+20p} 0)
Rdnb dnbs dnb 1k
Cdnb dnb 0 20f

* blocks
xbias vdd 0 en hold vbn vbp iu_cp iu_vco vmid akerin_bias
xcp vdd 0 up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl akerin_cp

* the VCO's input diode as iu_vco sees it
Nvcd iu_vco iu_vco 0 0 nmos_lvt l=40n nfin=48

* vctrl is forced by Vvc in case.inc, whose current is the pump's output current

* Start the bias's enable delay at vdd: its RC (about 200 ns) would still be low at the end.
.ic v(xbias.den)={vdd}

* Set chgtol far under its 1e-14 C default: a node here holds about 1e-16 C.
.options method=trap chgtol=1e-16 interp
.tran 5n {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata state.tsv all
.endc
.end
