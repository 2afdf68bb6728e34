Akerin noise ring bench: impulse sensitivity and control gain in one transient from the settled state
* case.inc holds the corner header, the cell netlist, the VCO probe (akerin_vco with r1..r5 and pd as
* ports), the lock point's parameters, and generated lines: the settled state as .ic, the charge kicks
* into r1 (Ik) and the current steps into iu_vco and pd (Iiu, Ipd)
.include case.inc

* supplies and static controls, each through 1 kOhm
Vdd   vdd 0 {vdd}
Vddv  vddv 0 {vdd}
Vens  ens 0 {vdd}
Ren   ens en 1k
Rbe   ens ben 1k
Rho   ens hold 1k
Vvcs  vcs 0 {vlock}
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

* Restart with uic from the .ic of every node, because uic starts a node without one at 0 V.
.options method=trap
.tran 1p {tstop} 0 {tmax} uic
* Keep only the vectors written below, so that no step stores the whole circuit.
.save v(ck) v(r1) v(r2) v(r3) v(r4) v(r5) v(iu_vco) v(pd)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata isf.tsv v(ck) v(r1) v(r2) v(r3) v(r4) v(r5) v(iu_vco) v(pd)
.endc
.end
