Akerin buffer bench: the ring's ck through the selector and buffer into the pin load
.include case.inc
.options method=trap

* supply: a ramp from 0 V for the power-up, flat at vdd for the runs
Vdd vdd 0 pwl(0 {vdd0} {tramp} {vdd})

* static controls behind 1 kOhm and 20 fF of wire
Vens ens 0 {en}
Ren ens en 1k
Vbes bes 0 {vdd}
Rbe bes ben 1k
Rho bes hold 1k
Vvcs vcs 0 {vctrl}
Rvc vcs vctrl 1k
Vb2s b2s 0 {b2}
Rb2 b2s band2 1k
Vb1s b1s 0 {b1}
Rb1 b1s band1 1k
Vb0s b0s 0 {b0}
Rb0 b0s band0 1k
Vsels sels 0 {vdd}
Rsel sels sel_vco 1k
Cwen en 0 20f
Cwbe ben 0 20f
Cwho hold 0 20f
Cwvc vctrl 0 20f
Cwb2 band2 0 20f
Cwb1 band1 0 20f
Cwb0 band0 0 20f

* reset released at trst, then three ref pulses walk the selector over to the ring
Vrst rsts 0 pwl(0 {rst0} {trst} {rst0} {trst + edge} {vdd})
Rrst rsts rst_n 1k
Vref refs 0 pwl(0 0 {tref1} 0 {tref1 + edge} {refhi} {tref1 + 125p} {refhi} {tref1 + 125p + edge} 0
+ {tref2} 0 {tref2 + edge} {refhi} {tref2 + 125p} {refhi} {tref2 + 125p + edge} 0
+ {tref3} 0 {tref3 + edge} {refhi} {tref3 + 125p} {refhi} {tref3 + 125p + edge} 0)
Rref refs ref 1k

* bias, ring, and the ring's loads as in the PLL: prescaler and selector
xbias vdd 0 ben hold vbn vbp iu_cp iu_b vmid akerin_bias
Ncpd iu_cp iu_cp 0 0 nmos_lvt l=40n nfin=4     $ the pump's input diode
Viu iu_b iu_vco 0
xvco vdd 0 en vctrl band2 band1 band0 vbn iu_vco ck akerin_vco
xpre vdd 0 ck mc p akerin_prescaler
Vmc mc 0 0
xsel vdd 0 ref ck sel_vco rst_n selout akerin_selector
xbuf vdd 0 selout out akerin_outbuf
Cload out 0 20f

.tran 1p {tstop} {tsave} {tmax}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* a seed's run stops at the pin's second rise after tfirst (from case.inc), one whole period
if tfirst > 0
  stop when time > $&tfirst when v(out) < $&vhalf
  run
  delete all
  stop when v(out) > $&vhalf
  resume
  delete all
  stop when v(out) < $&vhalf
  resume
  delete all
  stop when v(out) > $&vhalf
  resume
  wrdata pin.tsv v(out) v(ck) v(vmid) i(Viu)
else
  run
  wrdata pin.tsv v(out) v(ck) v(vmid) i(Viu)
  set filetype=ascii
  write nodes.raw
end
.endc
.end
