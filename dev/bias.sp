Akerin bias bench

* supply, en and hold behind 1 kOhm
* The supply ramps in 0.2 ns with en and hold high from the start. hold falls at 400 ns and en at 450 ns.
Vdd vdd 0 pwl(0 0 0.2n {vdd})
Vens ens 0 pwl(0 0 0.2n {vdd} 450n {vdd} 450.02n 0)
Ren ens en 1k
Vhos hos 0 pwl(0 0 0.2n {vdd} 400n {vdd} 400.02n 0)
Rho hos hold 1k

* bias block and the loads of its outputs
xb vdd 0 en hold vbn vbp iu_cp iu_vco vmid akerin_bias
Vmcp iu_cp dcp 0
Ndcp dcp dcp 0 0 nmos_lvt l=40n nfin=4
* I0 alone into the VCO's diode
Vmvc iu_vco dvc 0
Ndvc dvc dvc 0 0 nmos_lvt l=40n nfin=132
* V0 probe, the VCO's Rdeg at the corner's spread
Fv0 0 nv0 Vmvc 1
Rv0 nv0 0 {569.7*rspread}
* tail gates, 12 fins on vbn and 4 on vbp
Ntl1 tl1 vbn 0 0 nmos_lvt l=40n nfin=12
Vtl1 vdd tl1 0
Ntl2 tl2 vbp vdd vdd pmos_lvt l=40n nfin=4
Vtl2 tl2 0 0
* filter behind a 2 kOhm hold gate, from 0 V
Rhg vmid vctrl 2k
Cc2 vctrl 0 0.67p
Rf vctrl c1 5k
Cc1 c1 0 20p

* vmid load, 60 uA out at 300 ns, in at 330 ns
Ild vmid 0 pwl(0 0 300n 0 300.02n 60u 330n 60u 330.02n -60u 360n -60u 360.02n 0)

.options method=trap
.tran 2p 500n 0 20p uic
.control
run
meas tran icp avg i(Vmcp) from=250n to=290n
meas tran ivco avg i(Vmvc) from=250n to=290n
meas tran itail avg i(Vtl1) from=250n to=290n
meas tran vmid0 avg v(vmid) from=280n to=299n
meas tran vsrc avg v(vmid) from=320n to=329n
meas tran vsnk avg v(vmid) from=350n to=359n
meas tran vset when v(vctrl)=0.3 rise=1
meas tran ihold avg i(Vdd) from=280n to=299n
meas tran ilock avg i(Vdd) from=420n to=449n
meas tran ioff avg i(Vdd) from=480n to=500n
let vddv = vecmax(v(vdd))
let x = icp*1e6
echo "iu_cp_ua = $&x"
let x = ivco*1e6
echo "iu_vco_ua = $&x"
meas tran v0 avg v(nv0) from=250n to=290n
echo "v0_v = $&v0"
let x = itail/12*1e6
echo "vbn_ua_per_fin = $&x"
echo "vmid_v = $&vmid0"
let x = (vmid0 - 0.465*vddv)*1e3
echo "vmid_err_mv = $&x"
let x = (vmid0 - vsrc)/60e-6
echo "rout_src_ohm = $&x"
let x = (vsnk - vmid0)/60e-6
echo "rout_snk_ohm = $&x"
* start-up, supply ramp to I0 at 95%
let thr = 0.95*ivco
meas tran tst when i(Vmvc)=$&thr rise=1
let x = tst*1e9
echo "t_start_ns = $&x"
let x = vset*1e9
echo "t_vctrl_0v3_ns = $&x"
let x = -ihold*vddv*1e3
echo "p_hold_mw = $&x"
let x = -ilock*vddv*1e3
echo "p_lock_mw = $&x"
let x = -ioff*vddv*1e6
echo "p_off_uw = $&x"
.endc
.end
