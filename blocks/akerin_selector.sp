* Akerin output clock selector
.subckt akerin_selector vdd vss ref ck sel_vco rst_n out

* select and reset inputs
Nsb_n  selb  sel_vco vss vss nmos_lvt l=20n nfin=1   $ local copy of a static input
Nsb_p  selb  sel_vco vdd vdd pmos_lvt l=20n nfin=1
Nsi_n  seli  selb    vss vss nmos_lvt l=20n nfin=1
Nsi_p  seli  selb    vdd vdd pmos_lvt l=20n nfin=1
Nrb_n  rstb  rst_n   vss vss nmos_lvt l=20n nfin=1
Nrb_p  rstb  rst_n   vdd vdd pmos_lvt l=20n nfin=1
Nri_n  rst_ref rstb  vss vss nmos_lvt l=20n nfin=2
Nri_p  rst_ref rstb  vdd vdd pmos_lvt l=20n nfin=2

* ck flops' reset, rsti = NOR(rstb, release)
Nvr_p1 rsix  rstb    vdd  vdd pmos_lvt l=20n nfin=2  $ drives 4 NANDs, 12 fins
Nvr_p2 rsti  release rsix vdd pmos_lvt l=20n nfin=2
Nvr_n1 rsti  rstb    vss  vss nmos_lvt l=20n nfin=1
Nvr_n2 rsti  release vss  vss nmos_lvt l=20n nfin=1

* local clocks
Nrkb_n rkb ref vss vss nmos_lvt l=20n nfin=2         $ 5 flops and rki, about 1.5 fF
Nrkb_p rkb ref vdd vdd pmos_lvt l=20n nfin=2
Nrki_n rki rkb vss vss nmos_lvt l=20n nfin=2
Nrki_p rki rkb vdd vdd pmos_lvt l=20n nfin=2
Nvkb_n vkb ck  vss vss nmos_lvt l=20n nfin=2         $ 2 flops and vki
Nvkb_p vkb ck  vdd vdd pmos_lvt l=20n nfin=2
Nvki_n vki vkb vss vss nmos_lvt l=20n nfin=2
Nvki_p vki vkb vdd vdd pmos_lvt l=20n nfin=2

* d_ref = NOR(seli, en_vco)
Nrd_p1 rdx  seli   vdd vdd pmos_lvt l=20n nfin=2
Nrd_p2 rd   en_vco rdx vdd pmos_lvt l=20n nfin=2
Nrd_n1 rd   seli   vss vss nmos_lvt l=20n nfin=1
Nrd_n2 rd   en_vco vss vss nmos_lvt l=20n nfin=1

* ref flop 1, set by reset
Nr1a_n rm1  rki rd   vss  nmos_lvt l=20n nfin=1
Nr1a_p rm1  rkb rd   vdd  pmos_lvt l=20n nfin=1
Nr1m_n rm2  rm1 vss  vss  nmos_lvt l=20n nfin=1
Nr1m_p rm2  rm1 vdd  vdd  pmos_lvt l=20n nfin=1
Nr1f_n rm1f rm2 vss  vss  nmos_lvt l=20n nfin=1
Nr1f_p rm1f rm2 vdd  vdd  pmos_lvt l=20n nfin=1
Nr1b_n rm1  rkb rm1f vss  nmos_lvt l=20n nfin=1
Nr1b_p rm1  rki rm1f vdd  pmos_lvt l=20n nfin=1
Nr1c_n rs1  rkb rm2  vss  nmos_lvt l=20n nfin=1
Nr1c_p rs1  rki rm2  vdd  pmos_lvt l=20n nfin=1
Nr1q_p rq1  rs1 vdd  vdd  pmos_lvt l=20n nfin=1
Nr1r_p rq1  rst_ref vdd vdd pmos_lvt l=20n nfin=1
Nr1q_n rq1  rs1 rq1x vss  nmos_lvt l=20n nfin=2
Nr1r_n rq1x rst_ref vss vss nmos_lvt l=20n nfin=2
Nr1k_n rs1f rq1 vss  vss  nmos_lvt l=20n nfin=1
Nr1k_p rs1f rq1 vdd  vdd  pmos_lvt l=20n nfin=1
Nr1d_n rs1  rki rs1f vss  nmos_lvt l=20n nfin=1
Nr1d_p rs1  rkb rs1f vdd  pmos_lvt l=20n nfin=1

* ref flop 2, set by reset, q = en_ref
Nr2a_n rn1  rki rq1  vss  nmos_lvt l=20n nfin=1
Nr2a_p rn1  rkb rq1  vdd  pmos_lvt l=20n nfin=1
Nr2m_n rn2  rn1 vss  vss  nmos_lvt l=20n nfin=1
Nr2m_p rn2  rn1 vdd  vdd  pmos_lvt l=20n nfin=1
Nr2f_n rn1f rn2 vss  vss  nmos_lvt l=20n nfin=1
Nr2f_p rn1f rn2 vdd  vdd  pmos_lvt l=20n nfin=1
Nr2b_n rn1  rkb rn1f vss  nmos_lvt l=20n nfin=1
Nr2b_p rn1  rki rn1f vdd  pmos_lvt l=20n nfin=1
Nr2c_n rt1  rkb rn2  vss  nmos_lvt l=20n nfin=1
Nr2c_p rt1  rki rn2  vdd  pmos_lvt l=20n nfin=1
Nr2q_p en_ref rt1  vdd vdd pmos_lvt l=20n nfin=2     $ drives the gate NAND and the ck-side NOR
Nr2r_p en_ref rst_ref vdd vdd pmos_lvt l=20n nfin=2
Nr2q_n en_ref rt1  rq2x vss nmos_lvt l=20n nfin=3
Nr2r_n rq2x   rst_ref vss  vss nmos_lvt l=20n nfin=3
Nr2k_n rt1f en_ref vss vss nmos_lvt l=20n nfin=1
Nr2k_p rt1f en_ref vdd vdd pmos_lvt l=20n nfin=1
Nr2d_n rt1  rki rt1f vss  nmos_lvt l=20n nfin=1
Nr2d_p rt1  rkb rt1f vdd  pmos_lvt l=20n nfin=1

* d_vco = NOR(selb, en_ref)
Nvd_p1 vdx  selb   vdd vdd pmos_lvt l=20n nfin=2
Nvd_p2 vd   en_ref vdx vdd pmos_lvt l=20n nfin=2
Nvd_n1 vd   selb   vss vss nmos_lvt l=20n nfin=1
Nvd_n2 vd   en_ref vss vss nmos_lvt l=20n nfin=1

* ck flop 1, cleared by reset
* Clock to en_vco, about 26 ps at ss_cold (estimated), must end inside ck's low phase, which
* is 77 ps at 6.5 GHz.
Nv1a_n vm1  vki vd   vss  nmos_lvt l=20n nfin=1      $ min size keeps the ck load low
Nv1a_p vm1  vkb vd   vdd  pmos_lvt l=20n nfin=1
Nv1m_p vm2  vm1 vdd  vdd  pmos_lvt l=20n nfin=1
Nv1r_p vm2  rsti vdd vdd  pmos_lvt l=20n nfin=1
Nv1m_n vm2  vm1 vm2x vss  nmos_lvt l=20n nfin=2
Nv1r_n vm2x rsti vss vss  nmos_lvt l=20n nfin=2
Nv1f_n vm1f vm2 vss  vss  nmos_lvt l=20n nfin=1
Nv1f_p vm1f vm2 vdd  vdd  pmos_lvt l=20n nfin=1
Nv1b_n vm1  vkb vm1f vss  nmos_lvt l=20n nfin=1
Nv1b_p vm1  vki vm1f vdd  pmos_lvt l=20n nfin=1
Nv1c_n vs1  vkb vm2  vss  nmos_lvt l=20n nfin=1
Nv1c_p vs1  vki vm2  vdd  pmos_lvt l=20n nfin=1
Nv1q_n vq1  vs1 vss  vss  nmos_lvt l=20n nfin=1
Nv1q_p vq1  vs1 vdd  vdd  pmos_lvt l=20n nfin=1
Nv1k_p vs1f vq1 vdd  vdd  pmos_lvt l=20n nfin=1
Nv1r2_p vs1f rsti vdd vdd pmos_lvt l=20n nfin=1
Nv1k_n vs1f vq1 vs1x vss  nmos_lvt l=20n nfin=2
Nv1r2_n vs1x rsti vss vss nmos_lvt l=20n nfin=2
Nv1d_n vs1  vki vs1f vss  nmos_lvt l=20n nfin=1
Nv1d_p vs1  vkb vs1f vdd  pmos_lvt l=20n nfin=1

* ck flop 2, a copy of ck flop 1, q = en_vco
Nv2a_n vn1  vki vq1  vss  nmos_lvt l=20n nfin=1
Nv2a_p vn1  vkb vq1  vdd  pmos_lvt l=20n nfin=1
Nv2m_p vn2  vn1 vdd  vdd  pmos_lvt l=20n nfin=1
Nv2r_p vn2  rsti vdd vdd  pmos_lvt l=20n nfin=1
Nv2m_n vn2  vn1 vn2x vss  nmos_lvt l=20n nfin=2
Nv2r_n vn2x rsti vss vss  nmos_lvt l=20n nfin=2
Nv2f_n vn1f vn2 vss  vss  nmos_lvt l=20n nfin=1
Nv2f_p vn1f vn2 vdd  vdd  pmos_lvt l=20n nfin=1
Nv2b_n vn1  vkb vn1f vss  nmos_lvt l=20n nfin=1
Nv2b_p vn1  vki vn1f vdd  pmos_lvt l=20n nfin=1
Nv2c_n vt1  vkb vn2  vss  nmos_lvt l=20n nfin=1
Nv2c_p vt1  vki vn2  vdd  pmos_lvt l=20n nfin=1
Nv2q_n en_vco vt1 vss vss nmos_lvt l=20n nfin=2      $ drives the gate NAND and the ref-side NOR
Nv2q_p en_vco vt1 vdd vdd pmos_lvt l=20n nfin=2
Nv2k_p vt1f en_vco vdd vdd pmos_lvt l=20n nfin=1
Nv2r2_p vt1f rsti vdd vdd pmos_lvt l=20n nfin=1
Nv2k_n vt1f en_vco vt1x vss nmos_lvt l=20n nfin=2
Nv2r2_n vt1x rsti vss vss nmos_lvt l=20n nfin=2
Nv2d_n vt1  vki vt1f vss  nmos_lvt l=20n nfin=1
Nv2d_p vt1  vkb vt1f vdd  pmos_lvt l=20n nfin=1

* ref gate NAND
Ngr_p1 gr  ref    vdd vdd pmos_lvt l=20n nfin=2
Ngr_p2 gr  en_ref vdd vdd pmos_lvt l=20n nfin=2
Ngr_n1 gr  ref    grx vss nmos_lvt l=20n nfin=3      $ clock at the output end of the stack
Ngr_n2 grx en_ref vss vss nmos_lvt l=20n nfin=3

* ck gate NAND
* Every device on the ck-to-pin path is split into 1-fin units, because mismatch is drawn
* per instance and n units average it down by sqrt(n).
Ngv_p1a gv ck     vdd vdd pmos_lvt l=20n nfin=1
Ngv_p1b gv ck     vdd vdd pmos_lvt l=20n nfin=1
Ngv_p2 gv  en_vco vdd vdd pmos_lvt l=20n nfin=2      $ off on the VCO side, not in the duty path
Ngv_n1a gv ck     gvx vss nmos_lvt l=20n nfin=1
Ngv_n1b gv ck     gvx vss nmos_lvt l=20n nfin=1
Ngv_n1c gv ck     gvx vss nmos_lvt l=20n nfin=1
Ngv_n2a gvx en_vco vss vss nmos_lvt l=20n nfin=1
Ngv_n2b gvx en_vco vss vss nmos_lvt l=20n nfin=1
Ngv_n2c gvx en_vco vss vss nmos_lvt l=20n nfin=1

* output NAND
No_p1  out gr     vdd vdd pmos_lvt l=20n nfin=2      $ off on the VCO side
No_p2a out gv     vdd vdd pmos_lvt l=20n nfin=1      $ 2 fins give 49.65% at 5 GHz, 3 give 50.8%
No_p2b out gv     vdd vdd pmos_lvt l=20n nfin=1
No_n1a out gr     ox  vss nmos_lvt l=20n nfin=1
No_n1b out gr     ox  vss nmos_lvt l=20n nfin=1
No_n1c out gr     ox  vss nmos_lvt l=20n nfin=1
No_n2a ox  gv     vss vss nmos_lvt l=20n nfin=1
No_n2b ox  gv     vss vss nmos_lvt l=20n nfin=1
No_n2c ox  gv     vss vss nmos_lvt l=20n nfin=1

* stop release, chain clear
Nwc_p1 wcx  seli  vdd  vdd pmos_lvt l=20n nfin=2     $ clr = NOR(seli, rstb)
Nwc_p2 clr  rstb  wcx  vdd pmos_lvt l=20n nfin=2
Nwc_n1 clr  seli  vss  vss nmos_lvt l=20n nfin=1
Nwc_n2 clr  rstb  vss  vss nmos_lvt l=20n nfin=1

* chain flop 1, d = en_vco
Nw1a_n w1m1  rki en_vco vss  nmos_lvt l=20n nfin=1
Nw1a_p w1m1  rkb en_vco vdd  pmos_lvt l=20n nfin=1
Nw1m_p w1m2  w1m1 vdd  vdd  pmos_lvt l=20n nfin=1
Nw1r_p w1m2  clr  vdd  vdd  pmos_lvt l=20n nfin=1
Nw1m_n w1m2  w1m1 w1m2x vss  nmos_lvt l=20n nfin=2
Nw1r_n w1m2x clr  vss  vss  nmos_lvt l=20n nfin=2
Nw1f_n w1m1f w1m2 vss  vss  nmos_lvt l=20n nfin=1
Nw1f_p w1m1f w1m2 vdd  vdd  pmos_lvt l=20n nfin=1
Nw1b_n w1m1  rkb w1m1f vss  nmos_lvt l=20n nfin=1
Nw1b_p w1m1  rki w1m1f vdd  pmos_lvt l=20n nfin=1
Nw1c_n w1s1  rkb w1m2  vss  nmos_lvt l=20n nfin=1
Nw1c_p w1s1  rki w1m2  vdd  pmos_lvt l=20n nfin=1
Nw1q_n w1q w1s1 vss  vss  nmos_lvt l=20n nfin=1
Nw1q_p w1q w1s1 vdd  vdd  pmos_lvt l=20n nfin=1
Nw1k_p w1s1f w1q vdd  vdd  pmos_lvt l=20n nfin=1
Nw1r2_p w1s1f clr vdd  vdd  pmos_lvt l=20n nfin=1
Nw1k_n w1s1f w1q w1s1x vss  nmos_lvt l=20n nfin=2
Nw1r2_n w1s1x clr vss  vss  nmos_lvt l=20n nfin=2
Nw1d_n w1s1  rki w1s1f vss  nmos_lvt l=20n nfin=1
Nw1d_p w1s1  rkb w1s1f vdd  pmos_lvt l=20n nfin=1

* chain flops 2 and 3, as flop 1
Nw2a_n w2m1  rki w1q vss  nmos_lvt l=20n nfin=1
Nw2a_p w2m1  rkb w1q vdd  pmos_lvt l=20n nfin=1
Nw2m_p w2m2  w2m1 vdd  vdd  pmos_lvt l=20n nfin=1
Nw2r_p w2m2  clr  vdd  vdd  pmos_lvt l=20n nfin=1
Nw2m_n w2m2  w2m1 w2m2x vss  nmos_lvt l=20n nfin=2
Nw2r_n w2m2x clr  vss  vss  nmos_lvt l=20n nfin=2
Nw2f_n w2m1f w2m2 vss  vss  nmos_lvt l=20n nfin=1
Nw2f_p w2m1f w2m2 vdd  vdd  pmos_lvt l=20n nfin=1
Nw2b_n w2m1  rkb w2m1f vss  nmos_lvt l=20n nfin=1
Nw2b_p w2m1  rki w2m1f vdd  pmos_lvt l=20n nfin=1
Nw2c_n w2s1  rkb w2m2  vss  nmos_lvt l=20n nfin=1
Nw2c_p w2s1  rki w2m2  vdd  pmos_lvt l=20n nfin=1
Nw2q_n w2q w2s1 vss  vss  nmos_lvt l=20n nfin=1
Nw2q_p w2q w2s1 vdd  vdd  pmos_lvt l=20n nfin=1
Nw2k_p w2s1f w2q vdd  vdd  pmos_lvt l=20n nfin=1
Nw2r2_p w2s1f clr vdd  vdd  pmos_lvt l=20n nfin=1
Nw2k_n w2s1f w2q w2s1x vss  nmos_lvt l=20n nfin=2
Nw2r2_n w2s1x clr vss  vss  nmos_lvt l=20n nfin=2
Nw2d_n w2s1  rki w2s1f vss  nmos_lvt l=20n nfin=1
Nw2d_p w2s1  rkb w2s1f vdd  pmos_lvt l=20n nfin=1
Nw3a_n w3m1  rki w2q vss  nmos_lvt l=20n nfin=1
Nw3a_p w3m1  rkb w2q vdd  pmos_lvt l=20n nfin=1
Nw3m_p w3m2  w3m1 vdd  vdd  pmos_lvt l=20n nfin=1
Nw3r_p w3m2  clr  vdd  vdd  pmos_lvt l=20n nfin=1
Nw3m_n w3m2  w3m1 w3m2x vss  nmos_lvt l=20n nfin=2
Nw3r_n w3m2x clr  vss  vss  nmos_lvt l=20n nfin=2
Nw3f_n w3m1f w3m2 vss  vss  nmos_lvt l=20n nfin=1
Nw3f_p w3m1f w3m2 vdd  vdd  pmos_lvt l=20n nfin=1
Nw3b_n w3m1  rkb w3m1f vss  nmos_lvt l=20n nfin=1
Nw3b_p w3m1  rki w3m1f vdd  pmos_lvt l=20n nfin=1
Nw3c_n w3s1  rkb w3m2  vss  nmos_lvt l=20n nfin=1
Nw3c_p w3s1  rki w3m2  vdd  pmos_lvt l=20n nfin=1
Nw3q_n release w3s1 vss  vss  nmos_lvt l=20n nfin=1
Nw3q_p release w3s1 vdd  vdd  pmos_lvt l=20n nfin=1
Nw3k_p w3s1f release vdd  vdd  pmos_lvt l=20n nfin=1
Nw3r2_p w3s1f clr vdd  vdd  pmos_lvt l=20n nfin=1
Nw3k_n w3s1f release w3s1x vss  nmos_lvt l=20n nfin=2
Nw3r2_n w3s1x clr vss  vss  nmos_lvt l=20n nfin=2
Nw3d_n w3s1  rki w3s1f vss  nmos_lvt l=20n nfin=1
Nw3d_p w3s1  rkb w3s1f vdd  pmos_lvt l=20n nfin=1

* wire load
Cw01 selb    vss {cwire}
Cw02 seli    vss {cwire}
Cw03 rstb    vss {cwire}
Cw04 rsti    vss {cwire}
Cw05 rkb     vss {cwire}
Cw06 rki     vss {cwire}
Cw07 vkb     vss {cwire}
Cw08 vki     vss {cwire}
Cw09 rdx     vss {cwire}
Cw10 rd      vss {cwire}
Cw11 rm1     vss {cwire}
Cw12 rm2     vss {cwire}
Cw13 rm1f    vss {cwire}
Cw14 rs1     vss {cwire}
Cw15 rq1     vss {cwire}
Cw16 rq1x    vss {cwire}
Cw17 rs1f    vss {cwire}
Cw18 rn1     vss {cwire}
Cw19 rn2     vss {cwire}
Cw20 rn1f    vss {cwire}
Cw21 rt1     vss {cwire}
Cw22 en_ref  vss {cwire}
Cw23 rq2x    vss {cwire}
Cw24 rt1f    vss {cwire}
Cw25 vdx     vss {cwire}
Cw26 vd      vss {cwire}
Cw27 vm1     vss {cwire}
Cw28 vm2     vss {cwire}
Cw29 vm2x    vss {cwire}
Cw30 vm1f    vss {cwire}
Cw31 vs1     vss {cwire}
Cw32 vq1     vss {cwire}
Cw33 vs1f    vss {cwire}
Cw34 vs1x    vss {cwire}
Cw35 vn1     vss {cwire}
Cw36 vn2     vss {cwire}
Cw37 vn2x    vss {cwire}
Cw38 vn1f    vss {cwire}
Cw39 vt1     vss {cwire}
Cw40 en_vco  vss {cwire}
Cw41 vt1f    vss {cwire}
Cw42 vt1x    vss {cwire}
Cw43 gr      vss {cwire}
Cw44 grx     vss {cwire}
Cw45 gv      vss {cwire}
Cw46 gvx     vss {cwire}
Cw47 ox      vss {cwire}
Cw48 out     vss {cwire}
Cw49 rst_ref vss {cwire}
Cw50 rsix    vss {cwire}
Cw51 clr     vss {cwire}
Cw52 wcx     vss {cwire}
Cw53 release vss {cwire}
Cw54 w1m1    vss {cwire}
Cw55 w1m2    vss {cwire}
Cw56 w1m2x   vss {cwire}
Cw57 w1m1f   vss {cwire}
Cw58 w1s1    vss {cwire}
Cw59 w1s1f   vss {cwire}
Cw60 w1s1x   vss {cwire}
Cw61 w2m1    vss {cwire}
Cw62 w2m2    vss {cwire}
Cw63 w2m2x   vss {cwire}
Cw64 w2m1f   vss {cwire}
Cw65 w2s1    vss {cwire}
Cw66 w2s1f   vss {cwire}
Cw67 w2s1x   vss {cwire}
Cw68 w3m1    vss {cwire}
Cw69 w3m2    vss {cwire}
Cw70 w3m2x   vss {cwire}
Cw71 w3m1f   vss {cwire}
Cw72 w3s1    vss {cwire}
Cw73 w3s1f   vss {cwire}
Cw74 w3s1x   vss {cwire}
Cw75 w1q     vss {cwire}
Cw76 w2q     vss {cwire}
.ends akerin_selector
