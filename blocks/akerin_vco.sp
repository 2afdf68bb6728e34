* Akerin VCO
.subckt akerin_vco vdd vss en vctrl band2 band1 band0 vbn iu_vco ck

* control inverters, bkN high for a 0 bit
Nen   enb en vss vss nmos_lvt l=20n nfin=3
Npen  enb en vdd vdd pmos_lvt l=20n nfin=3
Nb2   bk2 band2 vss vss nmos_lvt l=20n nfin=3
Npb2  bk2 band2 vdd vdd pmos_lvt l=20n nfin=3
Nb1   bk1 band1 vss vss nmos_lvt l=20n nfin=3
Npb1  bk1 band1 vdd vdd pmos_lvt l=20n nfin=3
Nb0   bk0 band0 vss vss nmos_lvt l=20n nfin=3
Npb0  bk0 band0 vdd vdd pmos_lvt l=20n nfin=3

* amplifier tails, 1 uA a fin of vbn
Nlb   pbl vbn vss vss nmos_lvt l=40n nfin=66
Nplb  pbl pbl vdd vdd pmos_lvt l=40n nfin=66
Ntn   tn vbn vss vss nmos_lvt l=40n nfin=132       $ 132 uA, 66 uA a side

* NMOS-input pair, eleven units a side
Nnaa  a1 vr tn vss nmos_lvt l=40n nfin=3           $ 2 uA a fin keeps tn low at 0.5 V in
Nnab  a1 vr tn vss nmos_lvt l=40n nfin=3
Nnac  a1 vr tn vss nmos_lvt l=40n nfin=3
Nnad  a1 vr tn vss nmos_lvt l=40n nfin=3
Nnae  a1 vr tn vss nmos_lvt l=40n nfin=3
Nnaf  a1 vr tn vss nmos_lvt l=40n nfin=3
Nnag  a1 vr tn vss nmos_lvt l=40n nfin=3
Nnah  a1 vr tn vss nmos_lvt l=40n nfin=3
Nnai  a1 vr tn vss nmos_lvt l=40n nfin=3
Nnaj  a1 vr tn vss nmos_lvt l=40n nfin=3
Nnak  a1 vr tn vss nmos_lvt l=40n nfin=3
Nnba  g vctrl tn vss nmos_lvt l=40n nfin=3
Nnbb  g vctrl tn vss nmos_lvt l=40n nfin=3
Nnbc  g vctrl tn vss nmos_lvt l=40n nfin=3
Nnbd  g vctrl tn vss nmos_lvt l=40n nfin=3
Nnbe  g vctrl tn vss nmos_lvt l=40n nfin=3
Nnbf  g vctrl tn vss nmos_lvt l=40n nfin=3
Nnbg  g vctrl tn vss nmos_lvt l=40n nfin=3
Nnbh  g vctrl tn vss nmos_lvt l=40n nfin=3
Nnbi  g vctrl tn vss nmos_lvt l=40n nfin=3
Nnbj  g vctrl tn vss nmos_lvt l=40n nfin=3
Nnbk  g vctrl tn vss nmos_lvt l=40n nfin=3

* NMOS-pair load over source resistors
* Source resistors under the loads lower their share of the offset and noise at g.
Npma  a1 a1 sla vdd pmos_lvt l=40n nfin=66
Npmb  g a1 slb vdd pmos_lvt l=40n nfin=66
Rsla  vdd sla {900*rspread}                        $ 60 mV at 66 uA, as Rslb
Rslb  vdd slb {900*rspread}

* PMOS-input pair, summed on g
Nptp  tp pbl vdd vdd pmos_lvt l=40n nfin=132       $ 132 uA
Nppaa a2 vr tp vdd pmos_lvt l=40n nfin=3           $ 2 uA a fin keeps tp high at 0.15 V in
Nppab a2 vr tp vdd pmos_lvt l=40n nfin=3
Nppac a2 vr tp vdd pmos_lvt l=40n nfin=3
Nppad a2 vr tp vdd pmos_lvt l=40n nfin=3
Nppae a2 vr tp vdd pmos_lvt l=40n nfin=3
Nppaf a2 vr tp vdd pmos_lvt l=40n nfin=3
Nppag a2 vr tp vdd pmos_lvt l=40n nfin=3
Nppah a2 vr tp vdd pmos_lvt l=40n nfin=3
Nppai a2 vr tp vdd pmos_lvt l=40n nfin=3
Nppaj a2 vr tp vdd pmos_lvt l=40n nfin=3
Nppak a2 vr tp vdd pmos_lvt l=40n nfin=3
Nppba g vctrl tp vdd pmos_lvt l=40n nfin=3
Nppbb g vctrl tp vdd pmos_lvt l=40n nfin=3
Nppbc g vctrl tp vdd pmos_lvt l=40n nfin=3
Nppbd g vctrl tp vdd pmos_lvt l=40n nfin=3
Nppbe g vctrl tp vdd pmos_lvt l=40n nfin=3
Nppbf g vctrl tp vdd pmos_lvt l=40n nfin=3
Nppbg g vctrl tp vdd pmos_lvt l=40n nfin=3
Nppbh g vctrl tp vdd pmos_lvt l=40n nfin=3
Nppbi g vctrl tp vdd pmos_lvt l=40n nfin=3
Nppbj g vctrl tp vdd pmos_lvt l=40n nfin=3
Nppbk g vctrl tp vdd pmos_lvt l=40n nfin=3

* PMOS-pair load, eleven units a side
Nmaa  a2 a2 sna vss nmos_lvt l=40n nfin=6
Nmab  a2 a2 sna vss nmos_lvt l=40n nfin=6
Nmac  a2 a2 sna vss nmos_lvt l=40n nfin=6
Nmad  a2 a2 sna vss nmos_lvt l=40n nfin=6
Nmae  a2 a2 sna vss nmos_lvt l=40n nfin=6
Nmaf  a2 a2 sna vss nmos_lvt l=40n nfin=6
Nmag  a2 a2 sna vss nmos_lvt l=40n nfin=6
Nmah  a2 a2 sna vss nmos_lvt l=40n nfin=6
Nmai  a2 a2 sna vss nmos_lvt l=40n nfin=6
Nmaj  a2 a2 sna vss nmos_lvt l=40n nfin=6
Nmak  a2 a2 sna vss nmos_lvt l=40n nfin=6
Nmba  g a2 snb vss nmos_lvt l=40n nfin=6
Nmbb  g a2 snb vss nmos_lvt l=40n nfin=6
Nmbc  g a2 snb vss nmos_lvt l=40n nfin=6
Nmbd  g a2 snb vss nmos_lvt l=40n nfin=6
Nmbe  g a2 snb vss nmos_lvt l=40n nfin=6
Nmbf  g a2 snb vss nmos_lvt l=40n nfin=6
Nmbg  g a2 snb vss nmos_lvt l=40n nfin=6
Nmbh  g a2 snb vss nmos_lvt l=40n nfin=6
Nmbi  g a2 snb vss nmos_lvt l=40n nfin=6
Nmbj  g a2 snb vss nmos_lvt l=40n nfin=6
Nmbk  g a2 snb vss nmos_lvt l=40n nfin=6
Rsna  sna vss {900*rspread}
Rsnb  snb vss {900*rspread}

* dominant pole on g
Cc    g vdd {660f*cspread}                         $ 3x with the pair's gm, tau about 0.25 ns

* V-to-I pass device and Rdeg
Nmvia vr g vdd vdd pmos_lvt l=40n nfin=33          $ g stays in 0.2..0.45 V at 42..144 uA a unit
Nmvib vr g vdd vdd pmos_lvt l=40n nfin=33
Nmvic vr g vdd vdd pmos_lvt l=40n nfin=33
Nmvid vr g vdd vdd pmos_lvt l=40n nfin=33
Nmvie vr g vdd vdd pmos_lvt l=40n nfin=33
Rdeg  vr vss {569.7*rspread}                       $ V0 = 264 uA * 569.7 = 0.15 V

* V-to-I copy into the NMOS diode
Nmvca iu_vco g vdd vdd pmos_lvt l=40n nfin=33
Nmvcb iu_vco g vdd vdd pmos_lvt l=40n nfin=33
Nmvcc iu_vco g vdd vdd pmos_lvt l=40n nfin=33
Nmvcd iu_vco g vdd vdd pmos_lvt l=40n nfin=33
Nmvce iu_vco g vdd vdd pmos_lvt l=40n nfin=33
Nda   iu_vco iu_vco vss vss nmos_lvt l=40n nfin=33
Ndb   iu_vco iu_vco vss vss nmos_lvt l=40n nfin=33
Ndc   iu_vco iu_vco vss vss nmos_lvt l=40n nfin=33
Ndd   iu_vco iu_vco vss vss nmos_lvt l=40n nfin=33

* NMOS copy into the PMOS diode
Nmpa  pd iu_vco vss vss nmos_lvt l=40n nfin=33
Nmpb  pd iu_vco vss vss nmos_lvt l=40n nfin=33
Nmpc  pd iu_vco vss vss nmos_lvt l=40n nfin=33
Nmpd  pd iu_vco vss vss nmos_lvt l=40n nfin=33
Npda  pd pd vdd vdd pmos_lvt l=40n nfin=33         $ 6 units: a PMOS fin gives 0.65 of an NMOS fin
Npdb  pd pd vdd vdd pmos_lvt l=40n nfin=33
Npdc  pd pd vdd vdd pmos_lvt l=40n nfin=33
Npdd  pd pd vdd vdd pmos_lvt l=40n nfin=33
Npde  pd pd vdd vdd pmos_lvt l=40n nfin=33
Npdf  pd pd vdd vdd pmos_lvt l=40n nfin=33

* disable
Npxg  g en vdd vdd pmos_lvt l=20n nfin=12
Nxd   iu_vco enb vss vss nmos_lvt l=20n nfin=66    $ sinks I0 while en = 0
Npxp  pd en vdd vdd pmos_lvt l=20n nfin=24
Nxr   r5 enb vss vss nmos_lvt l=20n nfin=24     $ parks r5 low, so ck sits low

* ring, r5 -> r1 -> ... -> r5
* The starvers are 4x the diodes at l = 40n, and the inverters are 5x stronger at l = 20n, so that the
* starvers set the current and the inverters' own capacitance is the fixed load.
Nps1a sp1 pd vdd vdd pmos_lvt l=40n nfin=198
Nps1b sp1 pd vdd vdd pmos_lvt l=40n nfin=198
Nps1c sp1 pd vdd vdd pmos_lvt l=40n nfin=198
Nps1d sp1 pd vdd vdd pmos_lvt l=40n nfin=198
Npi1  r1 r5 sp1 vdd pmos_lvt l=20n nfin=726
Ni1   r1 r5 sn1 vss nmos_lvt l=20n nfin=726
Ns1a  sn1 iu_vco vss vss nmos_lvt l=40n nfin=132
Ns1b  sn1 iu_vco vss vss nmos_lvt l=40n nfin=132
Ns1c  sn1 iu_vco vss vss nmos_lvt l=40n nfin=132
Ns1d  sn1 iu_vco vss vss nmos_lvt l=40n nfin=132

* stages 2 to 5, as stage 1
Nps2a sp2 pd vdd vdd pmos_lvt l=40n nfin=198
Nps2b sp2 pd vdd vdd pmos_lvt l=40n nfin=198
Nps2c sp2 pd vdd vdd pmos_lvt l=40n nfin=198
Nps2d sp2 pd vdd vdd pmos_lvt l=40n nfin=198
Npi2  r2 r1 sp2 vdd pmos_lvt l=20n nfin=726
Ni2   r2 r1 sn2 vss nmos_lvt l=20n nfin=726
Ns2a  sn2 iu_vco vss vss nmos_lvt l=40n nfin=132
Ns2b  sn2 iu_vco vss vss nmos_lvt l=40n nfin=132
Ns2c  sn2 iu_vco vss vss nmos_lvt l=40n nfin=132
Ns2d  sn2 iu_vco vss vss nmos_lvt l=40n nfin=132
Nps3a sp3 pd vdd vdd pmos_lvt l=40n nfin=198
Nps3b sp3 pd vdd vdd pmos_lvt l=40n nfin=198
Nps3c sp3 pd vdd vdd pmos_lvt l=40n nfin=198
Nps3d sp3 pd vdd vdd pmos_lvt l=40n nfin=198
Npi3  r3 r2 sp3 vdd pmos_lvt l=20n nfin=726
Ni3   r3 r2 sn3 vss nmos_lvt l=20n nfin=726
Ns3a  sn3 iu_vco vss vss nmos_lvt l=40n nfin=132
Ns3b  sn3 iu_vco vss vss nmos_lvt l=40n nfin=132
Ns3c  sn3 iu_vco vss vss nmos_lvt l=40n nfin=132
Ns3d  sn3 iu_vco vss vss nmos_lvt l=40n nfin=132
Nps4a sp4 pd vdd vdd pmos_lvt l=40n nfin=198
Nps4b sp4 pd vdd vdd pmos_lvt l=40n nfin=198
Nps4c sp4 pd vdd vdd pmos_lvt l=40n nfin=198
Nps4d sp4 pd vdd vdd pmos_lvt l=40n nfin=198
Npi4  r4 r3 sp4 vdd pmos_lvt l=20n nfin=726
Ni4   r4 r3 sn4 vss nmos_lvt l=20n nfin=726
Ns4a  sn4 iu_vco vss vss nmos_lvt l=40n nfin=132
Ns4b  sn4 iu_vco vss vss nmos_lvt l=40n nfin=132
Ns4c  sn4 iu_vco vss vss nmos_lvt l=40n nfin=132
Ns4d  sn4 iu_vco vss vss nmos_lvt l=40n nfin=132
Nps5a sp5 pd vdd vdd pmos_lvt l=40n nfin=198
Nps5b sp5 pd vdd vdd pmos_lvt l=40n nfin=198
Nps5c sp5 pd vdd vdd pmos_lvt l=40n nfin=198
Nps5d sp5 pd vdd vdd pmos_lvt l=40n nfin=198
Npi5  r5 r4 sp5 vdd pmos_lvt l=20n nfin=726
Ni5   r5 r4 sn5 vss nmos_lvt l=20n nfin=726
Ns5a  sn5 iu_vco vss vss nmos_lvt l=40n nfin=132
Ns5b  sn5 iu_vco vss vss nmos_lvt l=40n nfin=132
Ns5c  sn5 iu_vco vss vss nmos_lvt l=40n nfin=132
Ns5d  sn5 iu_vco vss vss nmos_lvt l=40n nfin=132

* fixed load a ring node
Cfx1  r1 vss {10.3f*cspread}                       $ holds band 7 where the first cut had it
Cfx2  r2 vss {10.3f*cspread}
Cfx3  r3 vss {10.3f*cspread}
Cfx4  r4 vss {10.3f*cspread}
Cfx5  r5 vss {10.3f*cspread}

* band capacitors, 1, 2, 4 Cu a node
* Switch fins follow the capacitor, so that every switch's R C is about 4 ps.
C11   r1 x11 {39.6f*cspread}
N11   x11 bk0 vss vss nmos_lvt l=20n nfin=33
C12   r1 x12 {79.2f*cspread}
N12   x12 bk1 vss vss nmos_lvt l=20n nfin=66
C14   r1 x14 {158.4f*cspread}
N14   x14 bk2 vss vss nmos_lvt l=20n nfin=132

* nodes 2 to 5, as node 1
C21   r2 x21 {39.6f*cspread}
N21   x21 bk0 vss vss nmos_lvt l=20n nfin=33
C22   r2 x22 {79.2f*cspread}
N22   x22 bk1 vss vss nmos_lvt l=20n nfin=66
C24   r2 x24 {158.4f*cspread}
N24   x24 bk2 vss vss nmos_lvt l=20n nfin=132
C31   r3 x31 {39.6f*cspread}
N31   x31 bk0 vss vss nmos_lvt l=20n nfin=33
C32   r3 x32 {79.2f*cspread}
N32   x32 bk1 vss vss nmos_lvt l=20n nfin=66
C34   r3 x34 {158.4f*cspread}
N34   x34 bk2 vss vss nmos_lvt l=20n nfin=132
C41   r4 x41 {39.6f*cspread}
N41   x41 bk0 vss vss nmos_lvt l=20n nfin=33
C42   r4 x42 {79.2f*cspread}
N42   x42 bk1 vss vss nmos_lvt l=20n nfin=66
C44   r4 x44 {158.4f*cspread}
N44   x44 bk2 vss vss nmos_lvt l=20n nfin=132
C51   r5 x51 {39.6f*cspread}
N51   x51 bk0 vss vss nmos_lvt l=20n nfin=33
C52   r5 x52 {79.2f*cspread}
N52   x52 bk1 vss vss nmos_lvt l=20n nfin=66
C54   r5 x54 {158.4f*cspread}
N54   x54 bk2 vss vss nmos_lvt l=20n nfin=132

* restorer on r5
Nr1a  ckb r5 vss vss nmos_lvt l=20n nfin=1
Nr1b  ckb r5 vss vss nmos_lvt l=20n nfin=1
Npr1a ckb r5 vdd vdd pmos_lvt l=20n nfin=1
Npr1b ckb r5 vdd vdd pmos_lvt l=20n nfin=1

* ck driver
Nr2a  ck ckb vss vss nmos_lvt l=20n nfin=2
Nr2b  ck ckb vss vss nmos_lvt l=20n nfin=2
Nr2c  ck ckb vss vss nmos_lvt l=20n nfin=2
Npr2a ck ckb vdd vdd pmos_lvt l=20n nfin=2
Npr2b ck ckb vdd vdd pmos_lvt l=20n nfin=2
Npr2c ck ckb vdd vdd pmos_lvt l=20n nfin=2

* wire load
Cw1  enb vss {cwire}
Cw2  bk2 vss {cwire}
Cw3  bk1 vss {cwire}
Cw4  bk0 vss {cwire}
Cw5  pbl vss {cwire}
Cw6  tn vss {cwire}
Cw7  a1 vss {cwire}
Cw8  g vss {cwire}
Cw9  tp vss {cwire}
Cw10 a2 vss {cwire}
Cw11 vr vss {cwire}
Cw12 iu_vco vss {cwire}
Cw13 pd vss {cwire}
Cw14 r1 vss {cwire}
Cw15 r2 vss {cwire}
Cw16 r3 vss {cwire}
Cw17 r4 vss {cwire}
Cw18 r5 vss {cwire}
Cw19 sp1 vss {cwire}
Cw20 sp2 vss {cwire}
Cw21 sp3 vss {cwire}
Cw22 sp4 vss {cwire}
Cw23 sp5 vss {cwire}
Cw24 sn1 vss {cwire}
Cw25 sn2 vss {cwire}
Cw26 sn3 vss {cwire}
Cw27 sn4 vss {cwire}
Cw28 sn5 vss {cwire}
Cw29 x11 vss {cwire}
Cw30 x12 vss {cwire}
Cw31 x14 vss {cwire}
Cw32 x21 vss {cwire}
Cw33 x22 vss {cwire}
Cw34 x24 vss {cwire}
Cw35 x31 vss {cwire}
Cw36 x32 vss {cwire}
Cw37 x34 vss {cwire}
Cw38 x41 vss {cwire}
Cw39 x42 vss {cwire}
Cw40 x44 vss {cwire}
Cw41 x51 vss {cwire}
Cw42 x52 vss {cwire}
Cw43 x54 vss {cwire}
Cw44 ckb vss {cwire}
Cw45 ck vss {cwire}
Cw46 sla vss {cwire}
Cw47 slb vss {cwire}
Cw48 sna vss {cwire}
Cw49 snb vss {cwire}
.ends akerin_vco
