Akerin selstop bench, ring case: sel_vco falls, then en stops the ring
* case.inc holds the corner files, the run's parameters and the start's node voltages; the runs with the
* ring parked also set reltol and chgtol there, so that trap can take long steps
.include case.inc
.options method=trap

* supply: a ramp from 0 V for the power-up, flat at vdd for the runs
Vdd vdd 0 pwl(0 {vdd0} {tramp} {vdd})

* en and sel_vco, each falling once, behind 1 kOhm and 20 fF of wire
Vens ens 0 pwl(0 {en0} {ten} {en0} {ten + edge} 0)
Ren ens en 1k
Vsels sels 0 pwl(0 {sel0} {tsel} {sel0} {tsel + edge} 0)
Rsel sels sel_vco 1k
Cwen en 0 20f
Cwsel sel_vco 0 20f

* static controls behind 1 kOhm and 20 fF of wire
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
Cwbe ben 0 20f
Cwho hold 0 20f
Cwvc vctrl 0 20f
Cwb2 band2 0 20f
Cwb1 band1 0 20f
Cwb0 band0 0 20f

* reset released at trst, three quick ref pulses walk the selector over to the ring, then ref runs
* at 312.5 MHz, from refa to refb first at tref0
Vrst rsts 0 pwl(0 {rst0} {trst} {rst0} {trst + edge} {vdd})
Rrst rsts rst_n 1k
Vrq rq 0 pwl(0 0 {tq1} 0 {tq1 + edge} {refq} {tq1 + 125p} {refq} {tq1 + 125p + edge} 0
+ {tq2} 0 {tq2 + edge} {refq} {tq2 + 125p} {refq} {tq2 + 125p + edge} 0
+ {tq3} 0 {tq3 + edge} {refq} {tq3 + 125p} {refq} {tq3 + 125p + edge} 0)
Vrc refs rq pulse({refa} {refb} {tref0} {edge} {edge} {tref/2 - edge} {tref})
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
run
wrdata ring.tsv v(ref) v(ck) v(selout) v(out) v(xsel.en_ref) v(xsel.en_vco) v(xsel.release) v(vmid) i(Viu)
set filetype=ascii
write nodes.raw
.endc
.end
