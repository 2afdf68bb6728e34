Akerin hold gate leakage into vctrl in lock
* lock: en = 1, hold = 0; vctrl forced from 0.20 to 0.45 V, the gate's DC current read in Vvc
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vho hold 0 0
Vhb holdb 0 {vdd}
xb vdd 0 en hold vbn vbp iu_cp iu_vco vmid akerin_bias
xf vdd 0 vctrl vmid hold holdb akerin_lpf

* mirror outputs into diodes as the pump and VCO present them
Ncp iu_cp iu_cp 0 0 nmos_lvt l=40n nfin=4
Nvc iu_vco iu_vco 0 0 nmos_lvt l=40n nfin=24
Vvc vctrl 0 0.2

.options method=trap
.control
dc Vvc 0.2 0.45 0.05
let leak_na = -i(Vvc)*1e9
let worst = vecmax(abs(leak_na))
let vmid_lo = vecmin(v(vmid))
let vmid_hi = vecmax(v(vmid))
print v(vctrl) v(vmid) leak_na
echo "leak_na_max = $&worst"
echo "vmid_lock_min_v = $&vmid_lo"
echo "vmid_lock_max_v = $&vmid_hi"
let gf_off = (v(xb.gf)[0] - v(xb.gr)[0])*1e3
echo "gf_offset_mv = $&gf_off"
.endc
.end
