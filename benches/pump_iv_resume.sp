Akerin pump current against vctrl: bias and pump from a saved state, up then dn held on, vctrl forced
* case.inc holds the corner header, the cell netlist, the code, the turn from up to dn, the stop and
* step, hold's fall, vctrl's schedule (Vvc) and the saved state as .ic lines
.include case.inc

* supply and static controls at their run levels from t = 0
* hold is high for thold, so that the bias's gate filter follows the cells' own amplifier.
Vdd vdd 0 pwl(0 {vdd} 1n {vdd})
Vens ens 0 pwl(0 {vdd} 1n {vdd})
Ren ens en 1k
Cen en 0 20f
Vhold hold 0 pwl(0 {vdd} {thold} {vdd} {thold+20p} 0)
Vic0s ic0s 0 pwl(0 {vdd*icp0} 0.2n {vdd*icp0})
Ric0 ic0s icp0 1k
Cic0 icp0 0 20f
Vic1s ic1s 0 pwl(0 {vdd*icp1} 0.2n {vdd*icp1})
Ric1 ic1s icp1 1k
Cic1 icp1 0 20f
Vic2s ic2s 0 pwl(0 {vdd*icp2} 0.2n {vdd*icp2})
Ric2 ic2s icp2 1k
Cic2 icp2 0 20f

* switch gates, static through 1 kOhm: up on until tturn, then dn on
Vups ups 0 pwl(0 {vdd} 0.2n {vdd} {tturn} {vdd} {tturn+20p} 0)
Rup ups up 1k
Cup up 0 20f
Vupbs upbs 0 pwl(0 0 {tturn} 0 {tturn+20p} {vdd})
Rupb upbs upb 1k
Cupb upb 0 20f
Vdns dns 0 pwl(0 0 {tturn} 0 {tturn+20p} {vdd})
Rdn dns dn 1k
Cdn dn 0 20f
Vdnbs dnbs 0 pwl(0 {vdd} 0.2n {vdd} {tturn} {vdd} {tturn+20p} 0)
Rdnb dnbs dnb 1k
Cdnb dnb 0 20f

* blocks
xbias vdd 0 en hold vbn vbp iu_cp iu_vco vmid akerin_bias
xcp vdd 0 up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl akerin_cp

* the VCO's input diode as iu_vco sees it
Nvcd iu_vco iu_vco 0 0 nmos_lvt l=40n nfin=48

* vctrl is forced by Vvc in case.inc, whose current is the pump's output current

* Set chgtol far under its 1e-14 C default: a node here holds about 1e-16 C.
.options method=trap chgtol=1e-16
* The operating point holds every node at its saved voltage and solves the devices' internal nodes.
.tran 1p {tstop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata iv.tsv i(Vvc) v(vctrl) v(iu_cp) v(xcp.dump)
.endc
.end
