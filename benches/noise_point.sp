Akerin noise point bench: device noise at one bias point of the ring's cycle
* case.inc holds the corner header, the cell netlist, the VCO probe (akerin_vco with r1..r5 and pd as
* ports), the lock point's and the bias point's parameters, and one generated line: the .nodeset of the
* free nodes, from the neighbouring point's operating point or from the settled state
.include case.inc
.csparam analysis={analysis}

* supplies and static controls, each through 1 kOhm, with hold = 0 as in lock
* vcs carries the .noise runs' input; every result is read as output noise.
Vdd   vdd 0 {vdd}
Vddv  vddv 0 {vdd}
Vens  ens 0 {vdd}
Ren   ens en 1k
Rbe   ens ben 1k
Rho   0 hold 1k
Vvcs  vcs 0 {vlock} ac 1
Rvc   vcs vctrl 1k
Vb0s  b0s 0 {vdd*bit0}
Rb0   b0s band0 1k
Vb1s  b1s 0 {vdd*bit1}
Rb1   b1s band1 1k
Vb2s  b2s 0 {vdd*bit2}
Rb2   b2s band2 1k

* wire on the driven control nodes
Cwen  en 0 20f
Cwben ben 0 20f
Cwhold hold 0 20f
Cwvctrl vctrl 0 20f
Cwband2 band2 0 20f
Cwband1 band1 0 20f
Cwband0 band0 0 20f

* bias block, its pump-side load and the VCO with its ring nodes brought out
xbias vdd 0 ben hold vbn vbp iu_cp iu_vco vmid akerin_bias
Ncpd  iu_cp iu_cp 0 0 nmos_lvt l=40n nfin=4
xvco  vddv 0 en vctrl band2 band1 band0 vbn iu_vco ck r1 r2 r3 r4 r5 pd akerin_vco_probe

* ck's load: the prescaler's and selector's clock gates (about 21 fins)
* The ring does not see past the restorer, so inverters of the same gate area stand in.
Nlc1  ckl ck 0 0 nmos_lvt l=20n nfin=5
Nlc2  ckl ck vdd vdd pmos_lvt l=20n nfin=5
Nlc3  ckm ck 0 0 nmos_lvt l=20n nfin=5
Nlc4  ckm ck vdd vdd pmos_lvt l=20n nfin=6
Cckl  ckl 0 1f
Cckm  ckm 0 1f

* ring nodes held at the bias point
Vh1   r1 0 {hold1}
Vh2   r2 0 {hold2}
Vh3   r3 0 {hold3}
Vh4   r4 0 {hold4}
Vh5   r5 0 {hold5}

* iu_vco and pd held at the bias point through rhold
* The ring's points take 1 mOhm. The chain's take 1 TOhm, and with 1 MH the nodes keep the same DC point
* while they are free above 1 Hz (6 GOhm at 1 kHz).
Vhiu  hiu 0 {holdiu}
Vhpd  hpd 0 {holdpd}
Rhiu  hiu iu_vco {rhold}
Rhpd  hpd pd {rhold}
Lhiu  hiu iu_vco 1e6
Lhpd  hpd pd 1e6

* current into r1 as a voltage, the ring's output
Hsense sense 0 Vh1 1

* KLU breaks .noise, so the deck names Sparse. The operating point is written before the analyses that
* recompute it, for the next point's .nodeset.
.options sparse
.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
op
write op.raw
if analysis eq 1
  noise v(sense) vvcs dec 1 1e4 1e9 1
  setplot noise1
  write ring.raw
end
if analysis eq 2
  noise v(iu_vco) vvcs dec 5 1e3 1e9 1
  setplot noise1
  write chain_iu_vco.raw
  noise v(pd) vvcs dec 5 1e3 1e9 1
  setplot noise3
  write chain_pd.raw
end
.endc
.end
