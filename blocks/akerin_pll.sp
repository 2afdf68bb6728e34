* Akerin clock multiplier, analog top
.subckt akerin_pll vdd vss ref rst_n en hold holdb pump_en band2 band1 band0 icp2 icp1 icp0 m4 s1 s0
+ sel_vco out vctrl ck fb

* bias and loop
xbias vdd vss en hold vbn vbp iu_cp iu_vco vmid akerin_bias
xpfd  vdd vss ref fb pump_en up upb dn dnb akerin_pfd
xcp   vdd vss up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl akerin_cp
xlpf  vdd vss vctrl vmid hold holdb akerin_lpf
xvco  vdd vss en vctrl band2 band1 band0 vbn iu_vco ck akerin_vco

* divider
xpre  vdd vss ck mc p akerin_prescaler
xsw   vdd vss p m4 s1 s0 rst_n mc fb akerin_swallow

* output
xsel  vdd vss ref ck sel_vco rst_n selout akerin_selector
xbuf  vdd vss selout out akerin_outbuf
.ends akerin_pll
