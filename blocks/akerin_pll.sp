* akerin_pll: the Akerin clock multiplier, the nine analog leaf blocks wired as architecture.md draws them.
* Not a cell: benches .include it after signoff's cell netlist. No device of its own: every net here is a
* block output and carries its {cwire} inside the block that drives it.
* Ports: supplies; the reference; the logic's static controls (en, hold and its complement, pump_en, band,
* icp, m4, s, rst_n, sel_vco); the output; and three observation nodes (vctrl, ck, fb) for benches.
.subckt akerin_pll vdd vss ref rst_n en hold holdb pump_en band2 band1 band0 icp2 icp1 icp0 m4 s1 s0
+ sel_vco out vctrl ck fb
xbias vdd vss en hold vbn vbp iu_cp iu_vco vmid akerin_bias
xpfd  vdd vss ref fb pump_en up upb dn dnb akerin_pfd
xcp   vdd vss up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl akerin_cp
xlpf  vss vctrl vmid hold holdb akerin_lpf
xvco  vdd vss en vctrl band2 band1 band0 vbn iu_vco ck akerin_vco
xpre  vdd vss ck mc p akerin_prescaler
xsw   vdd vss p m4 s1 s0 rst_n mc fb akerin_swallow
xsel  vdd vss ref ck sel_vco rst_n selout akerin_selector
xbuf  vdd vss selout out akerin_outbuf
.ends akerin_pll
