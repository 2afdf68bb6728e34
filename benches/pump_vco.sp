Akerin pump bench: VCO frequency of one band at stepped control levels, for the oscillator gain
* case.inc holds the corner header, the cell netlist, the run's parameters, the vctrl source and, in the
* measured run, the .ic lines from the power-up
.include case.inc
.csparam powerup={powerup}
.csparam tend={tend}
.csparam tstart={tstart}
.csparam maxstep={maxstep}

* supply and static controls, each through 1 kOhm; they ramp from vstart over tramp
Vdd   vdd 0 pwl(0 {vstart} {tramp} {vdd})
Vens  ens 0 pwl(0 {vstart} {tramp} {vdd})
Ren   ens en 1k
Cen   en 0 20f
Vhs   hs 0 pwl(0 {vstart} {tramp} {vdd})
Rh    hs hold 1k
Ch    hold 0 20f
Vvens vens 0 {vdd*ring}
Rven  vens ven 1k
Cven  ven 0 20f
Vb2s  b2s 0 pwl(0 {vstart*band2} {tramp} {vdd*band2})
Rb2   b2s band2 1k
Cb2   band2 0 20f
Vb1s  b1s 0 pwl(0 {vstart*band1} {tramp} {vdd*band1})
Rb1   b1s band1 1k
Cb1   band1 0 20f
Vb0s  b0s 0 pwl(0 {vstart*band0} {tramp} {vdd*band0})
Rb0   b0s band0 1k
Cb0   band0 0 20f

* vctrl from a source behind 1 kOhm: the VCO's input is a gate
Rvc   vcs vctrl 1k
Cvc   vctrl 0 20f

* bias and VCO; ck loaded by the prescaler (mc = 0) and the selector's ck stage
* The ring table's ck stage in bypass stands in for the whole selector: ck reaches the ring through two
* inverters, and band 7 read the same within 1e-5 with the selector's VCO side selected (tt).
xbias vdd 0 en hold vbn vbp iu_cp iu_b vmid akerin_bias
Ncpd  iu_cp iu_cp 0 0 nmos_lvt l=40n nfin=4
Viu   iu_b iu_vco 0
xvco  vdd 0 ven vctrl band2 band1 band0 vbn iu_vco ck akerin_vco
xpre  vdd 0 ck mcl p akerin_prescaler
Vmc   mcl 0 0
.include selector_ck.sp
xsel  vdd 0 ck akerin_selector_ck

.options method=trap

* Power up with uic and the ring parked (ring = 0), because a plain operating point of this circuit
* stalls on node en. The measured run starts from the power-up's nodes (.ic, no uic) with ring = 1.
* Set reltol to 1e-4 and chgtol far under its 1e-14 C default in the power-up only: a node here holds
* about 1e-16 C, and with the defaults trap stalls on node en in the supply ramp at ss_cold and ff_cold.
* Run the power-up at gear: with 0.3 fF of wire trap stalled at ff_hot after the ramp.
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
if powerup
  option reltol=1e-4 chgtol=1e-16 method=gear
  tran 1n $&tend $&tstart $&maxstep uic
  wrdata tail.tsv v(vmid) i(Viu)
  set filetype=ascii
  write nodes.raw
else
  tran 1p $&tend 0 $&maxstep
  wrdata ck.tsv v(ck) i(Viu)
end
.endc
.end
