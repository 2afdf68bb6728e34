Akerin hold bench: vctrl pulled to vmid from a start voltage while hold is asserted
.include case.inc

* power-up: the supply, en and hold ramp together from 0 V, holdb stays low
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vens ens 0 pwl(0 0 {tramp} {vdd})
Ren ens en 1k
Rho ens hold 1k
Vhbs hbs 0 0
Rhb hbs holdb 1k

* wire on the driven control nodes
Cwen en 0 20f
Cwho hold 0 20f
Cwhb holdb 0 20f

* bias block, filter and hold gate
xb vdd 0 en hold vbn vbp iu_cp iu_vco vmid akerin_bias
xf vdd 0 vctrl vmid hold holdb akerin_lpf

* pump with up and dn off at code 3, loading vctrl with its switches and dump amplifier
Vlo lo 0 0
Vhi hi 0 pwl(0 0 {tramp} {vdd})
Rup lo up 1k
Rupb hi upb 1k
Rdn lo dn 1k
Rdnb hi dnb 1k
Ric2 lo icp2 1k
Ric1 hi icp1 1k
Ric0 hi icp0 1k
Cwup up 0 20f
Cwupb upb 0 20f
Cwdn dn 0 20f
Cwdnb dnb 0 20f
Cwi2 icp2 0 20f
Cwi1 icp1 0 20f
Cwi0 icp0 0 20f
xcp vdd 0 up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl akerin_cp

* VCO input on vctrl, band 4, with the ring parked (its en held low) so that the run needs no ring-speed steps
Rven lo ven 1k
Rb2 hi band2 1k
Rb1 lo band1 1k
Rb0 lo band0 1k
Cwve ven 0 20f
Cwb2 band2 0 20f
Cwb1 band1 0 20f
Cwb0 band0 0 20f
xv vdd 0 ven vctrl band2 band1 band0 vbn iu_vco ck akerin_vco
Cck ck 0 2f

* start voltage on vctrl and C1; the run skips the operating point, which has no single solution with
* the blocks off (the bias block's zero state, the parked ring's floating nodes)
.ic v(vctrl)={vstart} v(xf.nz)={vstart}

* a node here holds about 1e-16 C: with the default chgtol trap stalls in the power-up at long steps
.options method=trap chgtol=1e-16
.tran 1p {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata hold.txt v(hold) v(vctrl) v(vmid) v(xf.nz)
.endc
.end
