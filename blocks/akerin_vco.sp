* akerin_vco: banded current-starved ring oscillator with a resistor-defined V-to-I.
*
*   I_v = vctrl/R_deg + I0          (I0 sourced by akerin_bias into iu_vco, V0 = I0*R_deg ~ 0.15 V)
*   f  ~ c(band) * I_v              so Kvco/N = fref/(vctrl + V0): R_deg spreads with the pump's R_u
*
* V-to-I: a rail-to-rail input amplifier (an NMOS pair with a PMOS mirror load and a PMOS pair with an
* NMOS mirror load, their output currents summed on one node g) drives Mvi so that vctrl stands across
* R_deg. At 0.665 V neither pair alone covers 0.15..0.50 V: the NMOS pair needs vctrl >~ 0.3 V, the PMOS
* pair vctrl <~ 0.35 V at ss_cold. g must span ~0.22 V (0.5 V, ss) to ~0.44 V (0.15 V, ff): the pairs run
* at a high current density (2 fins, 4 uA) so that their tails leave g that window. Loop gain is ~11, so
* the V-to-I gives ~0.91/R_deg, and compresses outside 0.20..0.45 V (ff_hot: vr - vctrl = +22 mV at
* 0.20 V, -3 mV at 0.45 V); settling time constant ~0.25 ns. Mvc copies vctrl/R_deg into the NMOS diode Nd, where I0 joins it
* (iu_vco is the diode's node). Nd sets the NMOS starvers; Nmp copies I_v into the PMOS diode Pd, which
* sets the PMOS starvers. Starvers and mirrors use L = 40 nm (flicker, mirror accuracy); the ring's
* switching inverters stay at 20 nm (speed).
* Band: at every ring node three binary capacitors (1, 2, 4 Cu) to vss through NMOS switches. A switch
* is on when its band bit is 0, so code 0 (all capacitors in) is the lowest band, code 7 the highest.
* en = 0: starver gates to their off rails (no ring current), amplifier output to vdd, ring node r5
* pulled low, so ck sits high and the ring is stopped.
* ck: ring node r5 -> restorer inverter -> driver inverter; ck drives the prescaler's TSPC clock input
* and the selector's ck input (about 21 fins of gate together).
* Frequency plan (tuning table from akerin/vcochar.py, bench `vco`): band 0 at vmid 1.6..3.3 GHz and band 7
* at vmid 6.0..8.0 GHz over the five corners; the highest frequency (band 7, 0.50 V, ff_cold) ~10 GHz.
*
* Ports: vdd vss en vctrl band2 band1 band0 vbn iu_vco ck
*   vctrl  control voltage, 0.15..0.50 V usable (lock range 0.20..0.45 V); gate load only
*   vbn    NMOS bias of the amplifier tails (akerin_bias beta multiplier, about 1 uA a fin at l = 40n)
*   iu_vco I0 sourced in by akerin_bias; sits at an NMOS Vgs (0.35..0.45 V)
.subckt akerin_vco vdd vss en vctrl band2 band1 band0 vbn iu_vco ck

* ---- control inverters: en -> enb; band bits -> switch gates (bk = NOT band_k: switch on when bit = 0)
Nen  enb en vss vss nmos_lvt l=20n nfin=1    $ static control: minimum size
Npen  enb en vdd vdd pmos_lvt l=20n nfin=1    $ static control: minimum size
Nb2  bk2 band2 vss vss nmos_lvt l=20n nfin=1 $ drives 5 switch gates (4 fins each); static
Npb2  bk2 band2 vdd vdd pmos_lvt l=20n nfin=1 $ static
Nb1  bk1 band1 vss vss nmos_lvt l=20n nfin=1 $ static
Npb1  bk1 band1 vdd vdd pmos_lvt l=20n nfin=1 $ static
Nb0  bk0 band0 vss vss nmos_lvt l=20n nfin=1 $ static
Npb0  bk0 band0 vdd vdd pmos_lvt l=20n nfin=1 $ static

* ---- amplifier biasing: PMOS tail bias made locally from vbn (the port list carries vbn only)
Nlb  pbl vbn vss vss nmos_lvt l=40n nfin=4   $ 4 units of the bias block's vbn: ~4 uA at tt
Nplb  pbl pbl vdd vdd pmos_lvt l=40n nfin=4   $ PMOS diode: local vbp for the PMOS tail
* ---- NMOS-input half: vr on the mirror-diode side (non-inverting), vctrl on the output side
Ntn  tn vbn vss vss nmos_lvt l=40n nfin=8    $ tail, ~8 uA at tt (4 uA a side: gm ~ 0.1 mS)
Nna  a1 vr tn vss nmos_lvt l=40n nfin=2      $ input pair: 2 fins at 4 uA: a high Vgs keeps tn low, so g reaches down to ~0.2 V at vctrl = 0.5 V
Nnb  g vctrl tn vss nmos_lvt l=40n nfin=2    $ input pair
Npma  a1 a1 vdd vdd pmos_lvt l=40n nfin=4     $ mirror load, l = 40n for output resistance
Npmb  g a1 vdd vdd pmos_lvt l=40n nfin=4      $ mirror load
* ---- PMOS-input half: same input order, NMOS mirror load, output currents summed on g
Nptp  tp pbl vdd vdd pmos_lvt l=40n nfin=8    $ tail, ~8 uA at tt
Nppa  a2 vr tp vdd pmos_lvt l=40n nfin=2      $ input pair, 2 fins at 4 uA: a high Vsg keeps tp high, so g reaches up to ~0.45 V at vctrl = 0.15 V
Nppb  g vctrl tp vdd pmos_lvt l=40n nfin=2    $ input pair
Nma  a2 a2 vss vss nmos_lvt l=40n nfin=4     $ mirror load
Nmb  g a2 vss vss nmos_lvt l=40n nfin=4      $ mirror load
Cc   g vdd {40f*cspread}                     $ dominant pole on g: V-to-I settles with tau ~0.25 ns; vr pole ~8 GHz
* ---- V-to-I output and copy
Nmvi  vr g vdd vdd pmos_lvt l=40n nfin=10     $ forces vctrl on R_deg; 10 fins: g stays inside the amplifier's swing (0.2..0.45 V) from 13 uA (0.15 V, ff) to 44 uA (0.5 V, ss)
Rdeg vr vss {9.4k*rspread}                   $ R_deg: 0.475 V / 9.4 kOhm = 50 uA at vmid; V0 = 16 uA * 9.4k = 0.15 V
Nmvc  iu_vco g vdd vdd pmos_lvt l=40n nfin=10 $ copy of Mvi (1:1) into the diode, where I0 joins
Nd   iu_vco iu_vco vss vss nmos_lvt l=40n nfin=8 $ diode: I_v = 32..85 uA, 4..10 uA a fin -> Vgs ~0.4 V; starvers are 4x
Nmp  pd iu_vco vss vss nmos_lvt l=40n nfin=8  $ copies I_v (1:1) into the PMOS diode
Npd   pd pd vdd vdd pmos_lvt l=40n nfin=12     $ PMOS diode: 12 fins (PMOS at l = 40n gives ~0.65 of NMOS)
* ---- enable: en = 0 cuts the starvers and parks the ring
Npxg  g en vdd vdd pmos_lvt l=20n nfin=2       $ amplifier output to vdd: Mvi, Mvc off
Nxd  iu_vco enb vss vss nmos_lvt l=20n nfin=4 $ NMOS starver gate to vss; sinks I0 while disabled
Npxp  pd en vdd vdd pmos_lvt l=20n nfin=2      $ PMOS starver gate to vdd
Nxr  r5 enb vss vss nmos_lvt l=20n nfin=2     $ parks r5 low, so ck is high while disabled

* ---- ring: five starved inverters, r5 -> r1 -> ... -> r5
* starvers 32 fins (NMOS) / 48 fins (PMOS), l = 40n: 4x the diodes, ~0.2 mA at vmid
* inverters 44/44 fins: 5x stronger than the starvers, so the starvers set the current; their own
* gate and drain capacitance (~8 fF a node) is the ring's fixed load (device, not spread with cspread)
Nps1  sp1 pd vdd vdd pmos_lvt l=40n nfin=48
Npi1  r1 r5 sp1 vdd pmos_lvt l=20n nfin=44     $ inverter
Ni1  r1 r5 sn1 vss nmos_lvt l=20n nfin=44
Ns1  sn1 iu_vco vss vss nmos_lvt l=40n nfin=32
Nps2  sp2 pd vdd vdd pmos_lvt l=40n nfin=48
Npi2  r2 r1 sp2 vdd pmos_lvt l=20n nfin=44
Ni2  r2 r1 sn2 vss nmos_lvt l=20n nfin=44
Ns2  sn2 iu_vco vss vss nmos_lvt l=40n nfin=32
Nps3  sp3 pd vdd vdd pmos_lvt l=40n nfin=48
Npi3  r3 r2 sp3 vdd pmos_lvt l=20n nfin=44
Ni3  r3 r2 sn3 vss nmos_lvt l=20n nfin=44
Ns3  sn3 iu_vco vss vss nmos_lvt l=40n nfin=32
Nps4  sp4 pd vdd vdd pmos_lvt l=40n nfin=48
Npi4  r4 r3 sp4 vdd pmos_lvt l=20n nfin=44
Ni4  r4 r3 sn4 vss nmos_lvt l=20n nfin=44
Ns4  sn4 iu_vco vss vss nmos_lvt l=40n nfin=32
Nps5  sp5 pd vdd vdd pmos_lvt l=40n nfin=48
Npi5  r5 r4 sp5 vdd pmos_lvt l=20n nfin=44
Ni5  r5 r4 sn5 vss nmos_lvt l=20n nfin=44
Ns5  sn5 iu_vco vss vss nmos_lvt l=40n nfin=32

* ---- band capacitors: Cu = 2.4 fF (7 Cu ~ 2x the fixed load: band 7 / band 0 ~ 3 at vmid); switches sized 2/4/8 fins so each R*C is the same (~4 ps)
C11 r1 x11 {2.4f*cspread}
N11 x11 bk0 vss vss nmos_lvt l=20n nfin=2
C12 r1 x12 {4.8f*cspread}
N12 x12 bk1 vss vss nmos_lvt l=20n nfin=4
C14 r1 x14 {9.6f*cspread}
N14 x14 bk2 vss vss nmos_lvt l=20n nfin=8
C21 r2 x21 {2.4f*cspread}
N21 x21 bk0 vss vss nmos_lvt l=20n nfin=2
C22 r2 x22 {4.8f*cspread}
N22 x22 bk1 vss vss nmos_lvt l=20n nfin=4
C24 r2 x24 {9.6f*cspread}
N24 x24 bk2 vss vss nmos_lvt l=20n nfin=8
C31 r3 x31 {2.4f*cspread}
N31 x31 bk0 vss vss nmos_lvt l=20n nfin=2
C32 r3 x32 {4.8f*cspread}
N32 x32 bk1 vss vss nmos_lvt l=20n nfin=4
C34 r3 x34 {9.6f*cspread}
N34 x34 bk2 vss vss nmos_lvt l=20n nfin=8
C41 r4 x41 {2.4f*cspread}
N41 x41 bk0 vss vss nmos_lvt l=20n nfin=2
C42 r4 x42 {4.8f*cspread}
N42 x42 bk1 vss vss nmos_lvt l=20n nfin=4
C44 r4 x44 {9.6f*cspread}
N44 x44 bk2 vss vss nmos_lvt l=20n nfin=8
C51 r5 x51 {2.4f*cspread}
N51 x51 bk0 vss vss nmos_lvt l=20n nfin=2
C52 r5 x52 {4.8f*cspread}
N52 x52 bk1 vss vss nmos_lvt l=20n nfin=4
C54 r5 x54 {9.6f*cspread}
N54 x54 bk2 vss vss nmos_lvt l=20n nfin=8

* ---- output: restorer inverter on r5, then the driver of ck
Nr1  ckb r5 vss vss nmos_lvt l=20n nfin=2     $ restorer: 2 fins, a small extra load on r5
Npr1  ckb r5 vdd vdd pmos_lvt l=20n nfin=2
Nr2  ck ckb vss vss nmos_lvt l=20n nfin=6     $ driver: ~12+ fins of clock gate plus wire, edges ~10 ps
Npr2  ck ckb vdd vdd pmos_lvt l=20n nfin=6

* ---- estimated wire load on every net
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
