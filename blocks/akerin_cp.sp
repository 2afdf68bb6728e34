* Akerin charge pump
.subckt akerin_cp vdd vss up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl

* NMOS reference, 8 series x 2
Nra1      iu_cp   iu_cp   nra1    vss  nmos_lvt l=20n nfin=2
Nra2      nra1    iu_cp   nra2    vss  nmos_lvt l=20n nfin=2
Nra3      nra2    iu_cp   nra3    vss  nmos_lvt l=20n nfin=2
Nra4      nra3    iu_cp   nra4    vss  nmos_lvt l=20n nfin=2
Nra5      nra4    iu_cp   nra5    vss  nmos_lvt l=20n nfin=2
Nra6      nra5    iu_cp   nra6    vss  nmos_lvt l=20n nfin=2
Nra7      nra6    iu_cp   nra7    vss  nmos_lvt l=20n nfin=2
Nra8      nra7    iu_cp   vss     vss  nmos_lvt l=20n nfin=2
Nrb1      iu_cp   iu_cp   nrb1    vss  nmos_lvt l=20n nfin=2
Nrb2      nrb1    iu_cp   nrb2    vss  nmos_lvt l=20n nfin=2
Nrb3      nrb2    iu_cp   nrb3    vss  nmos_lvt l=20n nfin=2
Nrb4      nrb3    iu_cp   nrb4    vss  nmos_lvt l=20n nfin=2
Nrb5      nrb4    iu_cp   nrb5    vss  nmos_lvt l=20n nfin=2
Nrb6      nrb5    iu_cp   nrb6    vss  nmos_lvt l=20n nfin=2
Nrb7      nrb6    iu_cp   nrb7    vss  nmos_lvt l=20n nfin=2
Nrb8      nrb7    iu_cp   vss     vss  nmos_lvt l=20n nfin=2

* leg, one sink column
Nl01      vpb     iu_cp   l0_1    vss  nmos_lvt l=20n nfin=2
Nl02      l0_1    iu_cp   l0_2    vss  nmos_lvt l=20n nfin=2
Nl03      l0_2    iu_cp   l0_3    vss  nmos_lvt l=20n nfin=2
Nl04      l0_3    iu_cp   vss     vss  nmos_lvt l=20n nfin=2

* PMOS diode, one source column
Npd01     pd0_1   vpb     vdd     vdd  pmos_lvt l=20n nfin=3
Npd02     pd0_2   vpb     pd0_1   vdd  pmos_lvt l=20n nfin=3
Npd03     pd0_3   vpb     pd0_2   vdd  pmos_lvt l=20n nfin=3
Npd04     vpb     vpb     pd0_3   vdd  pmos_lvt l=20n nfin=3

* replica source, code 3
Nrp01     rp0_1   vpb     vdd     vdd  pmos_lvt l=20n nfin=3
Nrp02     rp0_2   vpb     rp0_1   vdd  pmos_lvt l=20n nfin=3
Nrp03     rp0_3   vpb     rp0_2   vdd  pmos_lvt l=20n nfin=3
Nrp04     rsp     vpb     rp0_3   vdd  pmos_lvt l=20n nfin=3
Nrp11     rp1_1   vpb     vdd     vdd  pmos_lvt l=20n nfin=3
Nrp12     rp1_2   vpb     rp1_1   vdd  pmos_lvt l=20n nfin=3
Nrp13     rp1_3   vpb     rp1_2   vdd  pmos_lvt l=20n nfin=3
Nrp14     rsp     vpb     rp1_3   vdd  pmos_lvt l=20n nfin=3
Nrp21     rp2_1   vpb     vdd     vdd  pmos_lvt l=20n nfin=3
Nrp22     rp2_2   vpb     rp2_1   vdd  pmos_lvt l=20n nfin=3
Nrp23     rp2_3   vpb     rp2_2   vdd  pmos_lvt l=20n nfin=3
Nrp24     rsp     vpb     rp2_3   vdd  pmos_lvt l=20n nfin=3
Nrp31     rp3_1   vpb     vdd     vdd  pmos_lvt l=20n nfin=3
Nrp32     rp3_2   vpb     rp3_1   vdd  pmos_lvt l=20n nfin=3
Nrp33     rp3_3   vpb     rp3_2   vdd  pmos_lvt l=20n nfin=3
Nrp34     rsp     vpb     rp3_3   vdd  pmos_lvt l=20n nfin=3

* replica switches, always on
Nrswp     rx      vss     rsp     vdd  pmos_lvt l=20n nfin=6
Nrswn     rx      vdd     rsn     vss  nmos_lvt l=20n nfin=4

* replica sink, code 3
Nrn01     rsn     iu_cp   rn0_1   vss  nmos_lvt l=20n nfin=2
Nrn02     rn0_1   iu_cp   rn0_2   vss  nmos_lvt l=20n nfin=2
Nrn03     rn0_2   iu_cp   rn0_3   vss  nmos_lvt l=20n nfin=2
Nrn04     rn0_3   iu_cp   vss     vss  nmos_lvt l=20n nfin=2
Nrn11     rsn     iu_cp   rn1_1   vss  nmos_lvt l=20n nfin=2
Nrn12     rn1_1   iu_cp   rn1_2   vss  nmos_lvt l=20n nfin=2
Nrn13     rn1_2   iu_cp   rn1_3   vss  nmos_lvt l=20n nfin=2
Nrn14     rn1_3   iu_cp   vss     vss  nmos_lvt l=20n nfin=2
Nrn21     rsn     iu_cp   rn2_1   vss  nmos_lvt l=20n nfin=2
Nrn22     rn2_1   iu_cp   rn2_2   vss  nmos_lvt l=20n nfin=2
Nrn23     rn2_2   iu_cp   rn2_3   vss  nmos_lvt l=20n nfin=2
Nrn24     rn2_3   iu_cp   vss     vss  nmos_lvt l=20n nfin=2
Nrn31     rsn     iu_cp   rn3_1   vss  nmos_lvt l=20n nfin=2
Nrn32     rn3_1   iu_cp   rn3_2   vss  nmos_lvt l=20n nfin=2
Nrn33     rn3_2   iu_cp   rn3_3   vss  nmos_lvt l=20n nfin=2
Nrn34     rn3_3   iu_cp   vss     vss  nmos_lvt l=20n nfin=2

* replica loop pole
Crx       rx      vctrl   {1p*cspread}     $ to vctrl, not vss: rx follows a vctrl step at once

* replica amplifier, NMOS half
Nqnt      qtn     vbn     vss     vss  nmos_lvt l=40n nfin=20  $ 40n as the bias unit: 20 uA from vbn
Nqn1      qa1     rx      qtn     vss  nmos_lvt l=20n nfin=8
Nqn2      vpb     vctrl   qtn     vss  nmos_lvt l=20n nfin=8
Nql1      qa1     qa1     vdd     vdd  pmos_lvt l=20n nfin=4
Nql2      vpb     qa1     vdd     vdd  pmos_lvt l=20n nfin=4

* replica amplifier, PMOS half
Nqpt      qtp     vbpl    vdd     vdd  pmos_lvt l=20n nfin=10  $ 20 uA from the dump amplifier's vbpl
Nqp1      qa2     rx      qtp     vdd  pmos_lvt l=20n nfin=8
Nqp2      vpb     vctrl   qtp     vdd  pmos_lvt l=20n nfin=8
Nql3      qa2     qa2     vss     vss  nmos_lvt l=20n nfin=4
Nql4      vpb     qa2     vss     vss  nmos_lvt l=20n nfin=4

* NMOS sink, columns 0..7 into sn
* Switch a column only at its rail device. An off stack with floating inner nodes solves to kilovolts
* at -40 C, because the kit's model has no voltage limiting.

* column 0, always on
Nsk01     sn      iu_cp   sk0_1   vss  nmos_lvt l=20n nfin=2
Nsk02     sk0_1   iu_cp   sk0_2   vss  nmos_lvt l=20n nfin=2
Nsk03     sk0_2   iu_cp   sk0_3   vss  nmos_lvt l=20n nfin=2
Nsk04     sk0_3   iu_cp   vss     vss  nmos_lvt l=20n nfin=2

* column 1, icp0
Nsk11     sn      iu_cp   sk1_1   vss  nmos_lvt l=20n nfin=2
Nsk12     sk1_1   iu_cp   sk1_2   vss  nmos_lvt l=20n nfin=2
Nsk13     sk1_2   iu_cp   sk1_3   vss  nmos_lvt l=20n nfin=2
Nsk14     sk1_3   gn0     vss     vss  nmos_lvt l=20n nfin=2

* columns 2 and 3, icp1
Nsk21     sn      iu_cp   sk2_1   vss  nmos_lvt l=20n nfin=2
Nsk22     sk2_1   iu_cp   sk2_2   vss  nmos_lvt l=20n nfin=2
Nsk23     sk2_2   iu_cp   sk2_3   vss  nmos_lvt l=20n nfin=2
Nsk24     sk2_3   gn1     vss     vss  nmos_lvt l=20n nfin=2
Nsk31     sn      iu_cp   sk3_1   vss  nmos_lvt l=20n nfin=2
Nsk32     sk3_1   iu_cp   sk3_2   vss  nmos_lvt l=20n nfin=2
Nsk33     sk3_2   iu_cp   sk3_3   vss  nmos_lvt l=20n nfin=2
Nsk34     sk3_3   gn1     vss     vss  nmos_lvt l=20n nfin=2

* columns 4 to 7, icp2
Nsk41     sn      iu_cp   sk4_1   vss  nmos_lvt l=20n nfin=2
Nsk42     sk4_1   iu_cp   sk4_2   vss  nmos_lvt l=20n nfin=2
Nsk43     sk4_2   iu_cp   sk4_3   vss  nmos_lvt l=20n nfin=2
Nsk44     sk4_3   gn2     vss     vss  nmos_lvt l=20n nfin=2
Nsk51     sn      iu_cp   sk5_1   vss  nmos_lvt l=20n nfin=2
Nsk52     sk5_1   iu_cp   sk5_2   vss  nmos_lvt l=20n nfin=2
Nsk53     sk5_2   iu_cp   sk5_3   vss  nmos_lvt l=20n nfin=2
Nsk54     sk5_3   gn2     vss     vss  nmos_lvt l=20n nfin=2
Nsk61     sn      iu_cp   sk6_1   vss  nmos_lvt l=20n nfin=2
Nsk62     sk6_1   iu_cp   sk6_2   vss  nmos_lvt l=20n nfin=2
Nsk63     sk6_2   iu_cp   sk6_3   vss  nmos_lvt l=20n nfin=2
Nsk64     sk6_3   gn2     vss     vss  nmos_lvt l=20n nfin=2
Nsk71     sn      iu_cp   sk7_1   vss  nmos_lvt l=20n nfin=2
Nsk72     sk7_1   iu_cp   sk7_2   vss  nmos_lvt l=20n nfin=2
Nsk73     sk7_2   iu_cp   sk7_3   vss  nmos_lvt l=20n nfin=2
Nsk74     sk7_3   gn2     vss     vss  nmos_lvt l=20n nfin=2

* PMOS source, columns as the sink
Nsr01     sr0_1   vpb     vdd     vdd  pmos_lvt l=20n nfin=3
Nsr02     sr0_2   vpb     sr0_1   vdd  pmos_lvt l=20n nfin=3
Nsr03     sr0_3   vpb     sr0_2   vdd  pmos_lvt l=20n nfin=3
Nsr04     sp      vpb     sr0_3   vdd  pmos_lvt l=20n nfin=3
Nsr11     sr1_1   gp0     vdd     vdd  pmos_lvt l=20n nfin=3
Nsr12     sr1_2   vpb     sr1_1   vdd  pmos_lvt l=20n nfin=3
Nsr13     sr1_3   vpb     sr1_2   vdd  pmos_lvt l=20n nfin=3
Nsr14     sp      vpb     sr1_3   vdd  pmos_lvt l=20n nfin=3
Nsr21     sr2_1   gp1     vdd     vdd  pmos_lvt l=20n nfin=3
Nsr22     sr2_2   vpb     sr2_1   vdd  pmos_lvt l=20n nfin=3
Nsr23     sr2_3   vpb     sr2_2   vdd  pmos_lvt l=20n nfin=3
Nsr24     sp      vpb     sr2_3   vdd  pmos_lvt l=20n nfin=3
Nsr31     sr3_1   gp1     vdd     vdd  pmos_lvt l=20n nfin=3
Nsr32     sr3_2   vpb     sr3_1   vdd  pmos_lvt l=20n nfin=3
Nsr33     sr3_3   vpb     sr3_2   vdd  pmos_lvt l=20n nfin=3
Nsr34     sp      vpb     sr3_3   vdd  pmos_lvt l=20n nfin=3
Nsr41     sr4_1   gp2     vdd     vdd  pmos_lvt l=20n nfin=3
Nsr42     sr4_2   vpb     sr4_1   vdd  pmos_lvt l=20n nfin=3
Nsr43     sr4_3   vpb     sr4_2   vdd  pmos_lvt l=20n nfin=3
Nsr44     sp      vpb     sr4_3   vdd  pmos_lvt l=20n nfin=3
Nsr51     sr5_1   gp2     vdd     vdd  pmos_lvt l=20n nfin=3
Nsr52     sr5_2   vpb     sr5_1   vdd  pmos_lvt l=20n nfin=3
Nsr53     sr5_3   vpb     sr5_2   vdd  pmos_lvt l=20n nfin=3
Nsr54     sp      vpb     sr5_3   vdd  pmos_lvt l=20n nfin=3
Nsr61     sr6_1   gp2     vdd     vdd  pmos_lvt l=20n nfin=3
Nsr62     sr6_2   vpb     sr6_1   vdd  pmos_lvt l=20n nfin=3
Nsr63     sr6_3   vpb     sr6_2   vdd  pmos_lvt l=20n nfin=3
Nsr64     sp      vpb     sr6_3   vdd  pmos_lvt l=20n nfin=3
Nsr71     sr7_1   gp2     vdd     vdd  pmos_lvt l=20n nfin=3
Nsr72     sr7_2   vpb     sr7_1   vdd  pmos_lvt l=20n nfin=3
Nsr73     sr7_3   vpb     sr7_2   vdd  pmos_lvt l=20n nfin=3
Nsr74     sp      vpb     sr7_3   vdd  pmos_lvt l=20n nfin=3

* steering switches
Nswpu     vctrl   upb     sp      vdd  pmos_lvt l=20n nfin=6   $ 6 fins: Vsg is only v(sp), 0.5 V at 0.45 V
Nswpd     dump    up      sp      vdd  pmos_lvt l=20n nfin=6
Nswnu     vctrl   dn      sn      vss  nmos_lvt l=20n nfin=4
Nswnd     dump    dnb     sn      vss  nmos_lvt l=20n nfin=4

* code inverters
Nic0_n    icb0    icp0    vss     vss  nmos_lvt l=20n nfin=1
Nic0_p    icb0    icp0    vdd     vdd  pmos_lvt l=20n nfin=1
Nic1_n    icb1    icp1    vss     vss  nmos_lvt l=20n nfin=1
Nic1_p    icb1    icp1    vdd     vdd  pmos_lvt l=20n nfin=1
Nic2_n    icb2    icp2    vss     vss  nmos_lvt l=20n nfin=1
Nic2_p    icb2    icp2    vdd     vdd  pmos_lvt l=20n nfin=1

* sink gate lines
Ngn0      iu_cp   icp0    gn0     vss  nmos_lvt l=20n nfin=1
Ngn0o     gn0     icb0    vss     vss  nmos_lvt l=20n nfin=1
Ngn1      iu_cp   icp1    gn1     vss  nmos_lvt l=20n nfin=1
Ngn1o     gn1     icb1    vss     vss  nmos_lvt l=20n nfin=1
Ngn2      iu_cp   icp2    gn2     vss  nmos_lvt l=20n nfin=1
Ngn2o     gn2     icb2    vss     vss  nmos_lvt l=20n nfin=1

* source gate lines
Ngp0      vpb     icp0    gp0     vss  nmos_lvt l=20n nfin=1   $ NMOS: vpb sits near 0.3 V
Ngp0o     gp0     icp0    vdd     vdd  pmos_lvt l=20n nfin=1
Ngp1      vpb     icp1    gp1     vss  nmos_lvt l=20n nfin=1
Ngp1o     gp1     icp1    vdd     vdd  pmos_lvt l=20n nfin=1
Ngp2      vpb     icp2    gp2     vss  nmos_lvt l=20n nfin=1
Ngp2o     gp2     icp2    vdd     vdd  pmos_lvt l=20n nfin=1

* dump follower, NMOS pair
Namn1a    an1     vctrl   tn      vss  nmos_lvt l=20n nfin=10
Namn1b    an1     vctrl   tn      vss  nmos_lvt l=20n nfin=10
Namn1c    an1     vctrl   tn      vss  nmos_lvt l=20n nfin=10
Namn1d    an1     vctrl   tn      vss  nmos_lvt l=20n nfin=10
Namn2a    dump    dump    tn      vss  nmos_lvt l=20n nfin=10
Namn2b    dump    dump    tn      vss  nmos_lvt l=20n nfin=10
Namn2c    dump    dump    tn      vss  nmos_lvt l=20n nfin=10
Namn2d    dump    dump    tn      vss  nmos_lvt l=20n nfin=10

* PMOS mirror load
Naml1a    an1     an1     vdd     vdd  pmos_lvt l=20n nfin=7
Naml1b    an1     an1     vdd     vdd  pmos_lvt l=20n nfin=7
Naml1c    an1     an1     vdd     vdd  pmos_lvt l=20n nfin=7
Naml2a    dump    an1     vdd     vdd  pmos_lvt l=20n nfin=7
Naml2b    dump    an1     vdd     vdd  pmos_lvt l=20n nfin=7
Naml2c    dump    an1     vdd     vdd  pmos_lvt l=20n nfin=7

* dump follower, PMOS pair
Namp1a    ap1     vctrl   tp      vdd  pmos_lvt l=20n nfin=10
Namp1b    ap1     vctrl   tp      vdd  pmos_lvt l=20n nfin=10
Namp1c    ap1     vctrl   tp      vdd  pmos_lvt l=20n nfin=10
Namp1d    ap1     vctrl   tp      vdd  pmos_lvt l=20n nfin=10
Namp2a    dump    dump    tp      vdd  pmos_lvt l=20n nfin=10
Namp2b    dump    dump    tp      vdd  pmos_lvt l=20n nfin=10
Namp2c    dump    dump    tp      vdd  pmos_lvt l=20n nfin=10
Namp2d    dump    dump    tp      vdd  pmos_lvt l=20n nfin=10

* NMOS mirror load
Naml3a    ap1     ap1     vss     vss  nmos_lvt l=20n nfin=7
Naml3b    ap1     ap1     vss     vss  nmos_lvt l=20n nfin=7
Naml3c    ap1     ap1     vss     vss  nmos_lvt l=20n nfin=7
Naml4a    dump    ap1     vss     vss  nmos_lvt l=20n nfin=7
Naml4b    dump    ap1     vss     vss  nmos_lvt l=20n nfin=7
Naml4c    dump    ap1     vss     vss  nmos_lvt l=20n nfin=7

* dump NMOS tail, 4 units
Namta     tn      iu_cp   vss     vss  nmos_lvt l=20n nfin=3
Namtb     tn      iu_cp   vss     vss  nmos_lvt l=20n nfin=3
Namtc     tn      iu_cp   vss     vss  nmos_lvt l=20n nfin=3
Namtd     tn      iu_cp   vss     vss  nmos_lvt l=20n nfin=3

* dump PMOS tail bias, 8 I_u
Nambna    vbpl    iu_cp   vss     vss  nmos_lvt l=20n nfin=2
Nambnb    vbpl    iu_cp   vss     vss  nmos_lvt l=20n nfin=2
Nambpa    vbpl    vbpl    vdd     vdd  pmos_lvt l=20n nfin=8
Nambpb    vbpl    vbpl    vdd     vdd  pmos_lvt l=20n nfin=8

* dump PMOS tail, 5 units
Nampta    tp      vbpl    vdd     vdd  pmos_lvt l=20n nfin=8
Namptb    tp      vbpl    vdd     vdd  pmos_lvt l=20n nfin=8
Namptc    tp      vbpl    vdd     vdd  pmos_lvt l=20n nfin=8
Namptd    tp      vbpl    vdd     vdd  pmos_lvt l=20n nfin=8
Nampte    tp      vbpl    vdd     vdd  pmos_lvt l=20n nfin=8

* wire load
Cw1    iu_cp   vss {cwire}
Cw2    vpb     vss {cwire}
Cw3    sp      vss {cwire}
Cw4    sn      vss {cwire}
Cw5    dump    vss {cwire}
Cw6    vctrl   vss {cwire}
Cw7    rsp     vss {cwire}
Cw8    rsn     vss {cwire}
Cw9    rx      vss {cwire}
Cw10   qtn     vss {cwire}
Cw11   qa1     vss {cwire}
Cw12   qtp     vss {cwire}
Cw13   qa2     vss {cwire}
Cw14   icb0    vss {cwire}
Cw15   icb1    vss {cwire}
Cw16   icb2    vss {cwire}
Cw17   gn0     vss {cwire}
Cw18   gn1     vss {cwire}
Cw19   gn2     vss {cwire}
Cw20   gp0     vss {cwire}
Cw21   gp1     vss {cwire}
Cw22   gp2     vss {cwire}
Cw23   tn      vss {cwire}
Cw24   an1     vss {cwire}
Cw25   vbpl    vss {cwire}
Cw26   tp      vss {cwire}
Cw27   ap1     vss {cwire}
Cw28   nra1    vss {cwire}
Cw29   nra2    vss {cwire}
Cw30   nra3    vss {cwire}
Cw31   nra4    vss {cwire}
Cw32   nra5    vss {cwire}
Cw33   nra6    vss {cwire}
Cw34   nra7    vss {cwire}
Cw35   nrb1    vss {cwire}
Cw36   nrb2    vss {cwire}
Cw37   nrb3    vss {cwire}
Cw38   nrb4    vss {cwire}
Cw39   nrb5    vss {cwire}
Cw40   nrb6    vss {cwire}
Cw41   nrb7    vss {cwire}
Cw42   l0_1    vss {cwire}
Cw43   l0_2    vss {cwire}
Cw44   l0_3    vss {cwire}
Cw45   pd0_1   vss {cwire}
Cw46   pd0_2   vss {cwire}
Cw47   pd0_3   vss {cwire}
Cw48   rp0_1   vss {cwire}
Cw49   rp0_2   vss {cwire}
Cw50   rp0_3   vss {cwire}
Cw51   rp1_1   vss {cwire}
Cw52   rp1_2   vss {cwire}
Cw53   rp1_3   vss {cwire}
Cw54   rp2_1   vss {cwire}
Cw55   rp2_2   vss {cwire}
Cw56   rp2_3   vss {cwire}
Cw57   rp3_1   vss {cwire}
Cw58   rp3_2   vss {cwire}
Cw59   rp3_3   vss {cwire}
Cw60   rn0_1   vss {cwire}
Cw61   rn0_2   vss {cwire}
Cw62   rn0_3   vss {cwire}
Cw63   rn1_1   vss {cwire}
Cw64   rn1_2   vss {cwire}
Cw65   rn1_3   vss {cwire}
Cw66   rn2_1   vss {cwire}
Cw67   rn2_2   vss {cwire}
Cw68   rn2_3   vss {cwire}
Cw69   rn3_1   vss {cwire}
Cw70   rn3_2   vss {cwire}
Cw71   rn3_3   vss {cwire}
Cw72   sk0_1   vss {cwire}
Cw73   sk0_2   vss {cwire}
Cw74   sk0_3   vss {cwire}
Cw75   sk1_1   vss {cwire}
Cw76   sk1_2   vss {cwire}
Cw77   sk1_3   vss {cwire}
Cw78   sk2_1   vss {cwire}
Cw79   sk2_2   vss {cwire}
Cw80   sk2_3   vss {cwire}
Cw81   sk3_1   vss {cwire}
Cw82   sk3_2   vss {cwire}
Cw83   sk3_3   vss {cwire}
Cw84   sk4_1   vss {cwire}
Cw85   sk4_2   vss {cwire}
Cw86   sk4_3   vss {cwire}
Cw87   sk5_1   vss {cwire}
Cw88   sk5_2   vss {cwire}
Cw89   sk5_3   vss {cwire}
Cw90   sk6_1   vss {cwire}
Cw91   sk6_2   vss {cwire}
Cw92   sk6_3   vss {cwire}
Cw93   sk7_1   vss {cwire}
Cw94   sk7_2   vss {cwire}
Cw95   sk7_3   vss {cwire}
Cw96   sr0_1   vss {cwire}
Cw97   sr0_2   vss {cwire}
Cw98   sr0_3   vss {cwire}
Cw99   sr1_1   vss {cwire}
Cw100  sr1_2   vss {cwire}
Cw101  sr1_3   vss {cwire}
Cw102  sr2_1   vss {cwire}
Cw103  sr2_2   vss {cwire}
Cw104  sr2_3   vss {cwire}
Cw105  sr3_1   vss {cwire}
Cw106  sr3_2   vss {cwire}
Cw107  sr3_3   vss {cwire}
Cw108  sr4_1   vss {cwire}
Cw109  sr4_2   vss {cwire}
Cw110  sr4_3   vss {cwire}
Cw111  sr5_1   vss {cwire}
Cw112  sr5_2   vss {cwire}
Cw113  sr5_3   vss {cwire}
Cw114  sr6_1   vss {cwire}
Cw115  sr6_2   vss {cwire}
Cw116  sr6_3   vss {cwire}
Cw117  sr7_1   vss {cwire}
Cw118  sr7_2   vss {cwire}
Cw119  sr7_3   vss {cwire}
.ends akerin_cp
