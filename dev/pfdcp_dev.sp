akerin pfd + cp + lpf development bench (transistors)
* Development deck for the detector, the pump and the filter at one corner (signoff sim ... pfdcp_dev).
* Chain: ref/fb sources -> a 3-fin inverter each (a real driver, 20 ps source edges) -> akerin_pfd ->
* akerin_cp (code 3) -> a 0 V ammeter -> akerin_lpf -> the VCO's input (a 0.5 fF stand-in for the
* V-to-I amplifier's gate until akerin_vco is wired here).
* Bias: until akerin_bias is wired here, iu_cp is a 4 uA source into the pump's diode, vbn the gate of
* a 1-fin l = 40n NMOS diode at 1 uA (the bias block's vbn unit), vmid an ideal 0.465*vdd behind
* 500 Ohm (the bias buffer's Rout limit).
* Runs (each a short transient, parameters changed by alterparam):
*   1. pump currents, code 3: vctrl forced (1 mOhm) to 0.20 / 0.325 / 0.45 V; fb still, ref clocked
*      (up held high), then ref still, fb clocked (dn held high); mean current over 1 ns.
*   2. detector response: fb lags ref by dly (ref leads: dly > 0) in -200 -20 -5 -2 0 2 5 20 200 ps;
*      the filter free from vmid; net charge into vctrl over the second reference cycle; up/dn pulse
*      widths; output skew of up/upb and dn/dnb.
*   3. en = 0 with both clocks running: largest up and dn, smallest upb and dnb.
*   4. hold gate: hold = 1, vctrl forced 10 mV above vmid, R = dV / I.
* Every run is a power-up (uic): the supply ramps from 0 V in 0.1 ns with en low (the detector's
* reset holds), the filter's two nodes start at their .ic level (vic), and the first reference edge
* comes at 1.5 ns. An operating point of the whole deck does not converge at -40 C (the kit's compiled
* BSIM-CMG has no voltage limiting; see the detector bench's cold operating-point note).

.param dlyps=20 refon=1 fbon=1 vforce=0.325 rforce=1e12 enon=1 hoff=1.2n vic=0.325

Vdd   vdd 0 PWL(0 0 0.1n {vdd})

* ---- clocks: source with 20 ps edges -> inverter (3 fins, the kit's INVx1 size) -> detector input
Vrs   rs  0 PULSE({vdd*refon} 0 1.5n 20p 20p 1.58n 3.2n)
Vfs   fs  0 PULSE({vdd*fbon} 0 {1.5n+dlyps*1p} 20p 20p 1.58n 3.2n)
Nri_n ref rs  0   0   nmos_lvt l=20n nfin=3
Nri_p ref rs  vdd vdd pmos_lvt l=20n nfin=3
Nfi_n fb  fs  0   0   nmos_lvt l=20n nfin=3
Nfi_p fb  fs  vdd vdd pmos_lvt l=20n nfin=3

* ---- static controls: 20 ps edges behind 1 kOhm
Ven   ens 0 PWL(0 0 1.1n 0 1.12n {vdd*enon})
Ren   ens en 1k
Vh    hs  0 PWL(0 0 0.1n {vdd} {hoff} {vdd} {hoff+20p} 0)
Rh    hs  hold 1k
Vhb   hbs 0 PWL(0 0 {hoff} 0 {hoff+20p} {vdd})
Rhb   hbs holdb 1k
Vc2   c2s 0 0
Rc2   c2s icp2 1k
Vc1   c1s 0 PWL(0 0 0.1n {vdd})
Rc1   c1s icp1 1k
Vc0   c0s 0 PWL(0 0 0.1n {vdd})
Rc0   c0s icp0 1k

* ---- bias stand-ins (see the header)
Iu    vdd iu_cp 4u
Ibn   vdd vbn 1u
Nbn   vbn vbn 0 0 nmos_lvt l=40n nfin=1
.ic v(xlpf.nz)={vic} v(vctrl)={vic}
Vvm   vms 0 PWL(0 0 0.1n {0.465*vdd})
Rvm   vms vmid 500

* ---- the blocks
xpfd  vdd 0 ref fb en up upb dn dnb akerin_pfd
xcp   vdd 0 up upb dn dnb icp2 icp1 icp0 vbn iu_cp vcp akerin_cp
Vam   vcp vctrl 0
xlpf  vdd 0 vctrl vmid hold holdb akerin_lpf
Cvco  vctrl 0 0.5f

* ---- forcing path for the pump and hold-gate measurements (open: 1e12 Ohm)
Vf    vfs 0 {vforce}
Rf    vfs vctrl {rforce}

.options method=trap reltol=1e-4
.control
echo "# pfdcp_dev: power-up runs; vdd as the corner sets it"

* ================= 1. pump currents (code 3) =================
alterparam rforce=1m
foreach lev 0.20 0.325 0.45
  alterparam vforce=$lev
  alterparam vic=$lev
  alterparam refon=1
  alterparam fbon=0
  reset
  tran 0.5p 4.5n 0 1p uic
  meas tran iup avg i(vam) from=3.4n to=4.4n
  meas tran vdd_end find v(vdd) at=4n
  let vmv = 0.465*vdd_end
  set vmidv = "$&vmv"
  let iupu = iup*1e6
  set iupv = "$&iupu"
  alterparam refon=0
  alterparam fbon=1
  reset
  tran 0.5p 4.5n 0 1p uic
  meas tran idn avg i(vam) from=3.4n to=4.4n
  let idnu = -idn*1e6
  let iupu = $iupv
  let mis = 200*(iupu-idnu)/(iupu+idnu)
  echo "# vctrl forced to $lev V"
  echo "cp_iup_ua = $&iupu"
  echo "cp_idn_ua = $&idnu"
  echo "cp_mismatch_pct = $&mis"
  destroy all
end

* ================= 2. detector response (filter free, from vmid) =================
alterparam rforce=1e12
alterparam vic=$vmidv
alterparam refon=1
alterparam fbon=1
foreach d -200 -20 -5 -2 0 2 5 20 200
  alterparam dlyps=$d
  reset
  tran 0.5p 7.0n 0 1p uic
  meas tran vdd_end find v(vdd) at=1n
  let half = vdd_end/2
  set vh = "$&half"
  meas tran qnet integ i(vam) from=3.7n to=6.9n
  let qf = qnet*1e15
  meas tran tur when v(up)=$vh rise=2
  meas tran tuf when v(up)=$vh fall=2
  meas tran tdr when v(dn)=$vh rise=2
  meas tran tdf when v(dn)=$vh fall=2
* upb and dnb rise once in the power-up ramp: their second pulse ends at their third rise
  meas tran tubf when v(upb)=$vh fall=2
  meas tran tubr when v(upb)=$vh rise=3
  meas tran tdbf when v(dnb)=$vh fall=2
  meas tran tdbr when v(dnb)=$vh rise=3
  let wup = (tuf-tur)*1e12
  let wdn = (tdf-tdr)*1e12
  let sk1 = (tubf-tur)*1e12
  let sk2 = (tubr-tuf)*1e12
  let sk3 = (tdbf-tdr)*1e12
  let sk4 = (tdbr-tdf)*1e12
  meas tran vc_end find v(vctrl) at=6.9n
  echo "# fb lags ref by $d ps"
  echo "pfd_dly_ps = $d"
  echo "pfd_qnet_fc = $&qf"
  echo "pfd_up_width_ps = $&wup"
  echo "pfd_dn_width_ps = $&wdn"
  echo "pfd_skew_up_rise_ps = $&sk1"
  echo "pfd_skew_up_fall_ps = $&sk2"
  echo "pfd_skew_dn_rise_ps = $&sk3"
  echo "pfd_skew_dn_fall_ps = $&sk4"
  echo "pfd_vctrl_end_v = $&vc_end"
  destroy all
end

* ================= 3. en = 0 holds both outputs off =================
alterparam dlyps=200
alterparam enon=0
reset
tran 0.5p 8n 0 1p uic
meas tran upmax max v(up) from=1.3n to=8n
meas tran dnmax max v(dn) from=1.3n to=8n
meas tran ubmin min v(upb) from=1.3n to=8n
meas tran dbmin min v(dnb) from=1.3n to=8n
echo "en0_up_max_v = $&upmax"
echo "en0_dn_max_v = $&dnmax"
echo "en0_upb_min_v = $&ubmin"
echo "en0_dnb_min_v = $&dbmin"
destroy all

* ================= 4. hold gate resistance =================
alterparam hoff=1
alterparam rforce=1m
let vf1 = $vmidv + 0.01
set vfv = "$&vf1"
alterparam vforce=$vfv
alterparam vic=$vfv
reset
tran 0.5p 3n 0 1p uic
meas tran vc find v(vctrl) at=2.9n
meas tran vm find v(vmid) at=2.9n
meas tran ia find i(vam) at=2.9n
meas tran ifo find i(vf) at=2.9n
let rtg = (vc-vm)/(ia - ifo)
echo "hold_gate_ohm = $&rtg"
echo "hold_vmid_v = $&vm"
.endc
.end
