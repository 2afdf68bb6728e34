akerin_bias bench: power-up start-up, reference currents, vmid accuracy and output resistance, power
* Loads as the receiving blocks present them: iu_cp into the pump's NMOS diode (l = 40n, 4 fins), iu_vco
* into the VCO's diode (l = 40n, 44 fins, with the VCO's 1:1 V-to-I copy absent: I0 alone), vbn onto 12 fins
* of tail gates, vbp onto 4; vmid drives the filter through a 2 kOhm hold gate: C2 = 0.67 pF on vctrl,
* R = 5 kOhm + C1 = 20 pF, both starting at 0 V.
* en and hold come from 0..vdd sources with 20 ps edges behind 1 kOhm. Timeline:
*   0     supply ramps 0 -> vdd in 0.2 ns, en = hold = 1 from the start (zero state, uic)
*   300n  +60 uA drawn from vmid (source test), 330n  -60 uA (sink test), 360n load off
*   400n  hold = 0 (lock: buffer off),  450n  en = 0 (off)
Vdd vdd 0 pwl(0 0 0.2n {vdd})
Vens ens 0 pwl(0 0 0.2n {vdd} 450n {vdd} 450.02n 0)
Ren ens en 1k
Vhos hos 0 pwl(0 0 0.2n {vdd} 400n {vdd} 400.02n 0)
Rho hos hold 1k
xb vdd 0 en hold vbn vbp iu_cp iu_vco vmid akerin_bias
Vmcp iu_cp dcp 0
Ndcp dcp dcp 0 0 nmos_lvt l=40n nfin=4
Vmvc iu_vco dvc 0
Ndvc dvc dvc 0 0 nmos_lvt l=40n nfin=44
* V0 = I0 * R_deg with the VCO's R_deg at this corner's spread (a bench probe, not part of the IP)
Fv0 0 nv0 Vmvc 1
Rv0 nv0 0 {1.709k*rspread}
Ntl1 tl1 vbn 0 0 nmos_lvt l=40n nfin=12
Vtl1 vdd tl1 0
Ntl2 tl2 vbp vdd vdd pmos_lvt l=40n nfin=4
Vtl2 tl2 0 0
Rhg vmid vctrl 2k
Cc2 vctrl 0 0.67p
Rf vctrl c1 5k
Cc1 c1 0 20p
* test load: a current out of vmid (+60 uA), then into it (-60 uA), 20 ps edges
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
let thr = 0.95*ivco
meas tran tst when i(Vmvc)=$&thr rise=1
let x = tst*1e9
echo "t_start_ns = $&x"
* t_start_ns: supply ramp start to I0 at 95% of its settled value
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
