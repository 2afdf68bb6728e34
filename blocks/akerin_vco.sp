* Akerin VCO
.subckt akerin_vco vdd vss en vctrl band2 band1 band0 vbn iu_vco ck

* control inverters: bkN is on for a 0 band bit
Nen   enb en vss vss nmos_lvt l=20n nfin=1     $ static control
Npen  enb en vdd vdd pmos_lvt l=20n nfin=1
Nb2   bk2 band2 vss vss nmos_lvt l=20n nfin=1  $ static: drives 5 switch gates
Npb2  bk2 band2 vdd vdd pmos_lvt l=20n nfin=1
Nb1   bk1 band1 vss vss nmos_lvt l=20n nfin=1
Npb1  bk1 band1 vdd vdd pmos_lvt l=20n nfin=1
Nb0   bk0 band0 vss vss nmos_lvt l=20n nfin=1
Npb0  bk0 band0 vdd vdd pmos_lvt l=20n nfin=1

* amplifier tails: 1 uA a fin of vbn at l = 40n
* Every current of the V-to-I, the diodes and the ring is 5.5 times the first cut's at the same fins per
* uA, so gm/I, V0 and Kvco/f are unchanged while each device's noise relative to its current falls by
* sqrt(5.5): the control chain's noise is the ring's frequency noise.
Nlb   pbl vbn vss vss nmos_lvt l=40n nfin=22   $ 22 uA into the local PMOS bias diode
Nplb  pbl pbl vdd vdd pmos_lvt l=40n nfin=22
Ntn   tn vbn vss vss nmos_lvt l=40n nfin=44    $ 44 uA, 22 uA a side

* NMOS-input pair: vr on the mirror diode's side
Nna   a1 vr tn vss nmos_lvt l=40n nfin=11      $ 2 uA a fin: a high Vgs keeps tn low, so g reaches ~0.2 V at 0.5 V in
Nnb   g vctrl tn vss nmos_lvt l=40n nfin=11
Npma  a1 a1 vdd vdd pmos_lvt l=40n nfin=22     $ l = 40n for output resistance
Npmb  g a1 vdd vdd pmos_lvt l=40n nfin=22

* PMOS-input pair: same input order, outputs summed on g
Nptp  tp pbl vdd vdd pmos_lvt l=40n nfin=44    $ 44 uA
Nppa  a2 vr tp vdd pmos_lvt l=40n nfin=11      $ a high Vsg keeps tp high, so g reaches ~0.45 V at 0.15 V in
Nppb  g vctrl tp vdd pmos_lvt l=40n nfin=11
Nma   a2 a2 vss vss nmos_lvt l=40n nfin=22
Nmb   g a2 vss vss nmos_lvt l=40n nfin=22
Cc    g vdd {220f*cspread}                     $ dominant pole: tau ~0.25 ns, as the first cut (gm and C both x5.5)

* V-to-I: vctrl across R_deg, copied into the diode where I0 joins
* Mvi, Mvc, the diodes, the starvers and the ck restorer are parallel unit instances: a 12 mV threshold
* draw a device then averages down by sqrt(units) in every current copy and in the ring's duty.
Nmvia vr g vdd vdd pmos_lvt l=40n nfin=11      $ 70 uA (0.15 V, ff) to 240 uA (0.5 V, ss) keeps g inside 0.2..0.45 V
Nmvib vr g vdd vdd pmos_lvt l=40n nfin=11
Nmvic vr g vdd vdd pmos_lvt l=40n nfin=11
Nmvid vr g vdd vdd pmos_lvt l=40n nfin=11
Nmvie vr g vdd vdd pmos_lvt l=40n nfin=11
Rdeg  vr vss {1.709k*rspread}                  $ 9.4k/5.5: V0 = I0*R_deg = 88 uA * 1.709k = 0.15 V
Nmvca iu_vco g vdd vdd pmos_lvt l=40n nfin=11  $ 1:1 copy of Mvi
Nmvcb iu_vco g vdd vdd pmos_lvt l=40n nfin=11
Nmvcc iu_vco g vdd vdd pmos_lvt l=40n nfin=11
Nmvcd iu_vco g vdd vdd pmos_lvt l=40n nfin=11
Nmvce iu_vco g vdd vdd pmos_lvt l=40n nfin=11
Nda   iu_vco iu_vco vss vss nmos_lvt l=40n nfin=11  $ I_v = 0.18..0.47 mA, 4..10 uA a fin, Vgs ~0.4 V
Ndb   iu_vco iu_vco vss vss nmos_lvt l=40n nfin=11
Ndc   iu_vco iu_vco vss vss nmos_lvt l=40n nfin=11
Ndd   iu_vco iu_vco vss vss nmos_lvt l=40n nfin=11
Nmpa  pd iu_vco vss vss nmos_lvt l=40n nfin=11 $ 1:1 copy of I_v into the PMOS diode
Nmpb  pd iu_vco vss vss nmos_lvt l=40n nfin=11
Nmpc  pd iu_vco vss vss nmos_lvt l=40n nfin=11
Nmpd  pd iu_vco vss vss nmos_lvt l=40n nfin=11
Npda  pd pd vdd vdd pmos_lvt l=40n nfin=11     $ PMOS at l = 40n gives ~0.65 of the NMOS a fin
Npdb  pd pd vdd vdd pmos_lvt l=40n nfin=11
Npdc  pd pd vdd vdd pmos_lvt l=40n nfin=11
Npdd  pd pd vdd vdd pmos_lvt l=40n nfin=11
Npde  pd pd vdd vdd pmos_lvt l=40n nfin=11
Npdf  pd pd vdd vdd pmos_lvt l=40n nfin=11

* enable: en = 0 cuts the starvers and parks the ring
Npxg  g en vdd vdd pmos_lvt l=20n nfin=4       $ g to vdd: Mvi, Mvc off
Nxd   iu_vco enb vss vss nmos_lvt l=20n nfin=22  $ sinks I0 (88 uA) while disabled
Npxp  pd en vdd vdd pmos_lvt l=20n nfin=8
Nxr   r5 enb vss vss nmos_lvt l=20n nfin=8     $ r5 low, so ck sits high

* ring: five starved inverters, r5 -> r1 -> ... -> r5
* Starvers are 4x the diodes (l = 40n for flicker and mirror accuracy); inverters are 5x stronger than the
* starvers at l = 20n, so the starvers set the current, and their own capacitance is the fixed load.
Nps1a sp1 pd vdd vdd pmos_lvt l=40n nfin=66
Nps1b sp1 pd vdd vdd pmos_lvt l=40n nfin=66
Nps1c sp1 pd vdd vdd pmos_lvt l=40n nfin=66
Nps1d sp1 pd vdd vdd pmos_lvt l=40n nfin=66
Npi1  r1 r5 sp1 vdd pmos_lvt l=20n nfin=242
Ni1   r1 r5 sn1 vss nmos_lvt l=20n nfin=242
Ns1a  sn1 iu_vco vss vss nmos_lvt l=40n nfin=44
Ns1b  sn1 iu_vco vss vss nmos_lvt l=40n nfin=44
Ns1c  sn1 iu_vco vss vss nmos_lvt l=40n nfin=44
Ns1d  sn1 iu_vco vss vss nmos_lvt l=40n nfin=44
Nps2a sp2 pd vdd vdd pmos_lvt l=40n nfin=66
Nps2b sp2 pd vdd vdd pmos_lvt l=40n nfin=66
Nps2c sp2 pd vdd vdd pmos_lvt l=40n nfin=66
Nps2d sp2 pd vdd vdd pmos_lvt l=40n nfin=66
Npi2  r2 r1 sp2 vdd pmos_lvt l=20n nfin=242
Ni2   r2 r1 sn2 vss nmos_lvt l=20n nfin=242
Ns2a  sn2 iu_vco vss vss nmos_lvt l=40n nfin=44
Ns2b  sn2 iu_vco vss vss nmos_lvt l=40n nfin=44
Ns2c  sn2 iu_vco vss vss nmos_lvt l=40n nfin=44
Ns2d  sn2 iu_vco vss vss nmos_lvt l=40n nfin=44
Nps3a sp3 pd vdd vdd pmos_lvt l=40n nfin=66
Nps3b sp3 pd vdd vdd pmos_lvt l=40n nfin=66
Nps3c sp3 pd vdd vdd pmos_lvt l=40n nfin=66
Nps3d sp3 pd vdd vdd pmos_lvt l=40n nfin=66
Npi3  r3 r2 sp3 vdd pmos_lvt l=20n nfin=242
Ni3   r3 r2 sn3 vss nmos_lvt l=20n nfin=242
Ns3a  sn3 iu_vco vss vss nmos_lvt l=40n nfin=44
Ns3b  sn3 iu_vco vss vss nmos_lvt l=40n nfin=44
Ns3c  sn3 iu_vco vss vss nmos_lvt l=40n nfin=44
Ns3d  sn3 iu_vco vss vss nmos_lvt l=40n nfin=44
Nps4a sp4 pd vdd vdd pmos_lvt l=40n nfin=66
Nps4b sp4 pd vdd vdd pmos_lvt l=40n nfin=66
Nps4c sp4 pd vdd vdd pmos_lvt l=40n nfin=66
Nps4d sp4 pd vdd vdd pmos_lvt l=40n nfin=66
Npi4  r4 r3 sp4 vdd pmos_lvt l=20n nfin=242
Ni4   r4 r3 sn4 vss nmos_lvt l=20n nfin=242
Ns4a  sn4 iu_vco vss vss nmos_lvt l=40n nfin=44
Ns4b  sn4 iu_vco vss vss nmos_lvt l=40n nfin=44
Ns4c  sn4 iu_vco vss vss nmos_lvt l=40n nfin=44
Ns4d  sn4 iu_vco vss vss nmos_lvt l=40n nfin=44
Nps5a sp5 pd vdd vdd pmos_lvt l=40n nfin=66
Nps5b sp5 pd vdd vdd pmos_lvt l=40n nfin=66
Nps5c sp5 pd vdd vdd pmos_lvt l=40n nfin=66
Nps5d sp5 pd vdd vdd pmos_lvt l=40n nfin=66
Npi5  r5 r4 sp5 vdd pmos_lvt l=20n nfin=242
Ni5   r5 r4 sn5 vss nmos_lvt l=20n nfin=242
Ns5a  sn5 iu_vco vss vss nmos_lvt l=40n nfin=44
Ns5b  sn5 iu_vco vss vss nmos_lvt l=40n nfin=44
Ns5c  sn5 iu_vco vss vss nmos_lvt l=40n nfin=44
Ns5d  sn5 iu_vco vss vss nmos_lvt l=40n nfin=44

* fixed load a ring node
* The scaled ring's own wire and restorer load is relatively smaller than the first cut's, which put
* band 7 7% higher; 3 fF a node brings every band to within 2.2% of the first cut.
Cfx1  r1 vss {3f*cspread}
Cfx2  r2 vss {3f*cspread}
Cfx3  r3 vss {3f*cspread}
Cfx4  r4 vss {3f*cspread}
Cfx5  r5 vss {3f*cspread}

* band capacitors: 1, 2, 4 Cu a node, Cu = 13.2 fF; switch fins in proportion, so every R*C is ~4 ps
C11   r1 x11 {13.2f*cspread}
N11   x11 bk0 vss vss nmos_lvt l=20n nfin=11
C12   r1 x12 {26.4f*cspread}
N12   x12 bk1 vss vss nmos_lvt l=20n nfin=22
C14   r1 x14 {52.8f*cspread}
N14   x14 bk2 vss vss nmos_lvt l=20n nfin=44
C21   r2 x21 {13.2f*cspread}
N21   x21 bk0 vss vss nmos_lvt l=20n nfin=11
C22   r2 x22 {26.4f*cspread}
N22   x22 bk1 vss vss nmos_lvt l=20n nfin=22
C24   r2 x24 {52.8f*cspread}
N24   x24 bk2 vss vss nmos_lvt l=20n nfin=44
C31   r3 x31 {13.2f*cspread}
N31   x31 bk0 vss vss nmos_lvt l=20n nfin=11
C32   r3 x32 {26.4f*cspread}
N32   x32 bk1 vss vss nmos_lvt l=20n nfin=22
C34   r3 x34 {52.8f*cspread}
N34   x34 bk2 vss vss nmos_lvt l=20n nfin=44
C41   r4 x41 {13.2f*cspread}
N41   x41 bk0 vss vss nmos_lvt l=20n nfin=11
C42   r4 x42 {26.4f*cspread}
N42   x42 bk1 vss vss nmos_lvt l=20n nfin=22
C44   r4 x44 {52.8f*cspread}
N44   x44 bk2 vss vss nmos_lvt l=20n nfin=44
C51   r5 x51 {13.2f*cspread}
N51   x51 bk0 vss vss nmos_lvt l=20n nfin=11
C52   r5 x52 {26.4f*cspread}
N52   x52 bk1 vss vss nmos_lvt l=20n nfin=22
C54   r5 x54 {52.8f*cspread}
N54   x54 bk2 vss vss nmos_lvt l=20n nfin=44

* output: restorer on r5, then the driver of ck
Nr1a  ckb r5 vss vss nmos_lvt l=20n nfin=1     $ small extra load on r5
Nr1b  ckb r5 vss vss nmos_lvt l=20n nfin=1
Npr1a ckb r5 vdd vdd pmos_lvt l=20n nfin=1
Npr1b ckb r5 vdd vdd pmos_lvt l=20n nfin=1
Nr2a  ck ckb vss vss nmos_lvt l=20n nfin=2     $ ~21 fins of clock gate plus wire: edges ~10 ps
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
.ends akerin_vco
