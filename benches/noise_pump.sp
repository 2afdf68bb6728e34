Akerin noise pump bench: the pump's noise current into a held vctrl, up and dn both on or both off
* case.inc holds the corner header, the cell netlist, the lock level (vlock), the code's bits, the
* switch state (on), the run (powerup = 1 for the power-up, 0 for .noise) and generated lines: the
* settled bias block's and the off columns' nodes as .ic for the power-up, or the power-up's end state
* as .nodeset
.include case.inc
.csparam powerup={powerup}

* supply and static controls at their lock levels, hold low
Vdd   vdd 0 {vdd}
Ven   en 0 {vdd}
Vhold hold 0 0
Vc2   icp2 0 {vdd*code2}
Vc1   icp1 0 {vdd*code1}
Vc0   icp0 0 {vdd*code0}

* up and dn both on, as in the detector's reset pulse, or both off
Vup   up 0 {vdd*on}
Vupb  upb 0 {vdd*(1-on)}
Vdn   dn 0 {vdd*on}
Vdnb  dnb 0 {vdd*(1-on)}

* bias block and pump, with I_u read at the operating point
xbias vdd 0 en hold vbn vbp iub iu_vco vmid akerin_bias
Viu   iub iu_cp 0
xcp   vdd 0 up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl akerin_cp

* the VCO's input diode as iu_vco sees it
Nvcd  iu_vco iu_vco 0 0 nmos_lvt l=40n nfin=48

* vctrl held at the lock level: the source carries the pump's output current
Vfix  vctrl 0 {vlock} ac 1
Hsense sense 0 Vfix 1

* Start the bias's enable delay at vdd: its RC (about 200 ns) is still rising in the settled ring bench.
.ic v(xbias.den)={vdd}

* The power-up's operating point solves the pump while .ic lines hold the settled bias block and the off
* columns' inner nodes, then its transient releases them for 3 ns. Its end state is the .noise run's
* starting guess, because at -40 C an operating point from zero found nothing: only leakage holds the
* off columns' inner nodes.
* Set chgtol far under its 1e-14 C default: a node here holds about 1e-16 C.
* KLU breaks .noise, so the deck names Sparse.
.options sparse chgtol=1e-16
.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
option numdgt=9
if powerup eq 1
  tran 5p 3n 0 10p
  wrdata state.tsv all
else
  op
  write op.raw
  noise v(sense) vfix dec 5 1e3 1e11 1
  setplot noise1
  write pump.raw
end
.endc
.end
