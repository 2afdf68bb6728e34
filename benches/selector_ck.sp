* Akerin selector ck stage, the ring's load
.subckt akerin_selector_ck vdd vss ck
* ck input stage, with the selector's names, sizes and nets
Nvkb_n  vkb ck  vss vss nmos_lvt l=20n nfin=2
Nvkb_p  vkb ck  vdd vdd pmos_lvt l=20n nfin=2
Ngv_p1a gv  ck  vdd vdd pmos_lvt l=20n nfin=1
Ngv_p1b gv  ck  vdd vdd pmos_lvt l=20n nfin=1
Ngv_n1a gv  ck  gvx vss nmos_lvt l=20n nfin=1
Ngv_n1b gv  ck  gvx vss nmos_lvt l=20n nfin=1
Ngv_n1c gv  ck  gvx vss nmos_lvt l=20n nfin=1

* local clock inverter
Nvki_n  vki vkb vss vss nmos_lvt l=20n nfin=2
Nvki_p  vki vkb vdd vdd pmos_lvt l=20n nfin=2

* ck flop 1 gates
Nv1a_n  vm1 vki vd   vss nmos_lvt l=20n nfin=1
Nv1a_p  vm1 vkb vd   vdd pmos_lvt l=20n nfin=1
Nv1b_n  vm1 vkb vm1f vss nmos_lvt l=20n nfin=1
Nv1b_p  vm1 vki vm1f vdd pmos_lvt l=20n nfin=1
Nv1c_n  vs1 vkb vm2  vss nmos_lvt l=20n nfin=1
Nv1c_p  vs1 vki vm2  vdd pmos_lvt l=20n nfin=1
Nv1d_n  vs1 vki vs1f vss nmos_lvt l=20n nfin=1
Nv1d_p  vs1 vkb vs1f vdd pmos_lvt l=20n nfin=1

* ck flop 2 gates
Nv2a_n  vn1 vki vq1  vss nmos_lvt l=20n nfin=1
Nv2a_p  vn1 vkb vq1  vdd pmos_lvt l=20n nfin=1
Nv2b_n  vn1 vkb vn1f vss nmos_lvt l=20n nfin=1
Nv2b_p  vn1 vki vn1f vdd pmos_lvt l=20n nfin=1
Nv2c_n  vt1 vkb vn2  vss nmos_lvt l=20n nfin=1
Nv2c_p  vt1 vki vn2  vdd pmos_lvt l=20n nfin=1
Nv2d_n  vt1 vki vt1f vss nmos_lvt l=20n nfin=1
Nv2d_p  vt1 vkb vt1f vdd pmos_lvt l=20n nfin=1

* gv NAND's en_vco side: en_vco low holds gv high through Ngv_p2
Ngv_p2  gv  en_vco vdd vdd pmos_lvt l=20n nfin=2
Ngv_n2a gvx en_vco vss vss nmos_lvt l=20n nfin=1
Ngv_n2b gvx en_vco vss vss nmos_lvt l=20n nfin=1
Ngv_n2c gvx en_vco vss vss nmos_lvt l=20n nfin=1

* output NAND's gv side
No_p2a  out gv  vdd vdd pmos_lvt l=20n nfin=1
No_p2b  out gv  vdd vdd pmos_lvt l=20n nfin=1
No_n2a  ox  gv  vss vss nmos_lvt l=20n nfin=1
No_n2b  ox  gv  vss vss nmos_lvt l=20n nfin=1
No_n2c  ox  gv  vss vss nmos_lvt l=20n nfin=1

* bypass levels: d_vco low, both flops clear, en_vco low, out low
* Each net outside the stage is held at its bypass level through 10 kOhm, about a min-size gate's
* output. Tied straight to a rail, with drain and source on one node, it gave the kit's model a
* singular matrix in the operating point.
Rlvd    vd     vss 10k
Rlvm1   vm1    vss 10k
Rlvm1f  vm1f   vss 10k
Rlvm2   vm2    vdd 10k
Rlvs1   vs1    vdd 10k
Rlvs1f  vs1f   vdd 10k
Rlvq1   vq1    vss 10k
Rlvn1   vn1    vss 10k
Rlvn1f  vn1f   vss 10k
Rlvn2   vn2    vdd 10k
Rlvt1   vt1    vdd 10k
Rlvt1f  vt1f   vdd 10k
Rlen    en_vco vss 10k
Rlout   out    vss 10k
Rlox    ox     vss 10k

* wire load
Cw07 vkb vss {cwire}
Cw08 vki vss {cwire}
Cw45 gv  vss {cwire}
Cw46 gvx vss {cwire}
.ends akerin_selector_ck
