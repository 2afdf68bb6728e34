* Akerin bias
.subckt akerin_bias vdd vss en hold vbn vbp iu_cp iu_vco vmid

* control inverters
Nen_n  enb en vss vss nmos_lvt l=20n nfin=1      $ static control
Nen_p  enb en vdd vdd pmos_lvt l=20n nfin=1
Nho_n  holdb hold vss vss nmos_lvt l=20n nfin=1
Nho_p  holdb hold vdd vdd pmos_lvt l=20n nfin=1

* beta multiplier, about 2 uA a branch
* One-fin unit instances (2 and 8 NMOS, 2 and 2 PMOS): 12 mV on a single device is a third of the 47 mV
* that sets the branch current, and a low vbn starves every tail in the PLL.
Nbp1a  vbp vbp vdd vdd pmos_lvt l=40n nfin=1     $ vbp: 1 uA a fin at l = 40n
Nbp1b  vbp vbp vdd vdd pmos_lvt l=40n nfin=1
Nbn2a  vbp vbn sb vss nmos_lvt l=40n nfin=1      $ 4x device: dVgs = n*Vt*ln4 across R_b
Nbn2b  vbp vbn sb vss nmos_lvt l=40n nfin=1
Nbn2c  vbp vbn sb vss nmos_lvt l=40n nfin=1
Nbn2d  vbp vbn sb vss nmos_lvt l=40n nfin=1
Nbn2e  vbp vbn sb vss nmos_lvt l=40n nfin=1
Nbn2f  vbp vbn sb vss nmos_lvt l=40n nfin=1
Nbn2g  vbp vbn sb vss nmos_lvt l=40n nfin=1
Nbn2h  vbp vbn sb vss nmos_lvt l=40n nfin=1
Rb     sb vss {25k*rspread}                      $ about 50 mV / 25 kOhm
Nbp2a  vbn vbp vdd vdd pmos_lvt l=40n nfin=1
Nbp2b  vbn vbp vdd vdd pmos_lvt l=40n nfin=1
Nbn1a  vbn vbn vss vss nmos_lvt l=40n nfin=1     $ vbn: 1 uA a fin at l = 40n
Nbn1b  vbn vbn vss vss nmos_lvt l=40n nfin=1

* start-up, off once the multiplier runs
Nsm    su vbp vdd vdd pmos_lvt l=40n nfin=1      $ lifts su to vdd through R_su when running
Rsu    su enb {1Meg*rspread}
Nst    vbn su vdd vdd pmos_lvt l=20n nfin=1      $ about 40 uA into vbn while su is low
Nxbn   vbn enb vss vss nmos_lvt l=20n nfin=2
Nxbp   vbp en vdd vdd pmos_lvt l=20n nfin=2

* divider: vk = 0.6 vdd, vm = 0.465 vdd
* Cdt and Cdb make it a compensated divider (Cdt*Rd1 = Cdb*(Rd2 + Rd3) = 0.4 us): vk is right the instant
* Nxdv closes, and the resistors' noise at vk rolls off above 400 kHz, a decade under the slowest loop.
Rd1    vdd vk {400k*rspread}
Rd2    vk vm {135k*rspread}
Rd3    vm dvb {465k*rspread}
Cdt    vdd vk {1p*cspread}
Cdb    vk dvb {0.667p*cspread}
Nxdv   dvb en vss vss nmos_lvt l=20n nfin=4      $ about 1 kOhm, 0.1% of Rd3

* V/R reference: A1 forces vk across R_u
* Pair and loads are four unit instances a side, so that 12 mV a device averages down in the offset.
Nta    ta vbn vss vss nmos_lvt l=40n nfin=36     $ tail about 40 uA, so that A1 slews Cf within the start
Nia1a  da vu ta vss nmos_lvt l=20n nfin=1        $ input at vu (non-inverting side)
Nia1b  da vu ta vss nmos_lvt l=20n nfin=1
Nia1c  da vu ta vss nmos_lvt l=20n nfin=1
Nia1d  da vu ta vss nmos_lvt l=20n nfin=1
Nia2a  gr vk ta vss nmos_lvt l=20n nfin=1        $ input at vk; common mode 0.40..0.44 V
Nia2b  gr vk ta vss nmos_lvt l=20n nfin=1
Nia2c  gr vk ta vss nmos_lvt l=20n nfin=1
Nia2d  gr vk ta vss nmos_lvt l=20n nfin=1
Npa1a  da da vdd vdd pmos_lvt l=40n nfin=1       $ mirror load, l = 40n for gain
Npa1b  da da vdd vdd pmos_lvt l=40n nfin=1
Npa1c  da da vdd vdd pmos_lvt l=40n nfin=1
Npa1d  da da vdd vdd pmos_lvt l=40n nfin=1
Npa2a  gr da vdd vdd pmos_lvt l=40n nfin=1
Npa2b  gr da vdd vdd pmos_lvt l=40n nfin=1
Npa2c  gr da vdd vdd pmos_lvt l=40n nfin=1
Npa2d  gr da vdd vdd pmos_lvt l=40n nfin=1
Ccr    gr vdd {0.5p*cspread}                     $ dominant pole of A1's loop: no overshoot at the start
* Every mirror group has a source resistor of 80 mV at 4 uA (tt): with gm*Rs = 1.5 it divides the units'
* threshold mismatch in the current by 2.5, and the mirrors' own noise with it. The drop scales with vdd,
* so 0.14 V of Vsd is left for Npvc with the VCO's diode at 0.45 V and vdd at 0.665 V.
Rspr   vdd spr {20k*rspread}
Npra   vu gr spr vdd pmos_lvt l=40n nfin=1       $ reference device, 1 uA a unit
Nprb   vu gr spr vdd pmos_lvt l=40n nfin=1
Nprc   vu gr spr vdd pmos_lvt l=40n nfin=1
Nprd   vu gr spr vdd pmos_lvt l=40n nfin=1
Ru     vu vss {105k*rspread}                     $ 0.42 V / 105 kOhm = 4.0 uA
Nxgr   gr en vdd vdd pmos_lvt l=20n nfin=2       $ en = 0: mirrors off

* gate filter of the fixed-current mirrors
* Rf and Cf put an 8 kHz pole on gf, far under the slowest loop, so the noise of Npr, A1 and the divider
* reaches the pump and I0 filtered. Rf's own noise counts as 1/(Rf*Cf^2) through the loop; leakage on gf
* moves it 0.6 mV at ff_hot. Rf is shorted while hold = 1 and for 140 ns after en rises (den lags en and
* is squared by two inverters), so that a start with hold low settles too: the slowest of 30 mismatch
* seeds needs 62 ns at tt. Each bypass is a transmission gate, so its release puts almost no charge on gf.
Rf     gr gf {20Meg*rspread}
Cf     gf vdd {1p*cspread}
Rdl    en den {4Meg*rspread}
Cdl    den vss {50f*cspread}
Ndl1n  denb den vss vss nmos_lvt l=20n nfin=1
Ndl1p  denb den vdd vdd pmos_lvt l=20n nfin=1
Ndl2n  dens denb vss vss nmos_lvt l=20n nfin=1
Ndl2p  dens denb vdd vdd pmos_lvt l=20n nfin=1
Nbyp   gr dens gf vdd pmos_lvt l=20n nfin=4      $ with Nbypn about 5 kOhm: Cf follows gr within 15 ns
Nbypn  gr denb gf vss nmos_lvt l=20n nfin=4
Nbyh   gr holdb gf vdd pmos_lvt l=20n nfin=4
Nbyhn  gr hold gf vss nmos_lvt l=20n nfin=4

* mirrors of the reference, 1 uA a fin as Npr
Rscp   vdd scp {20k*rspread}
Npcpa  iu_cp gf scp vdd pmos_lvt l=40n nfin=1    $ I_u = 4 uA to the pump
Npcpb  iu_cp gf scp vdd pmos_lvt l=40n nfin=1
Npcpc  iu_cp gf scp vdd pmos_lvt l=40n nfin=1
Npcpd  iu_cp gf scp vdd pmos_lvt l=40n nfin=1
Rsvc   vdd svc {909*rspread}                     $ 80 mV at 88 uA, as the other groups
Npvca  iu_vco gf svc vdd pmos_lvt l=40n nfin=22  $ I0 = 88 uA to the VCO: V0 = I0*R_deg = 0.15 V
Npvcb  iu_vco gf svc vdd pmos_lvt l=40n nfin=22
Npvcc  iu_vco gf svc vdd pmos_lvt l=40n nfin=22
Npvcd  iu_vco gf svc vdd pmos_lvt l=40n nfin=22

* vmid sink mirror, from gr (its noise does not reach the loop)
Rsbf   vdd sbf {20k*rspread}
Npbfa  nbd gr sbf vdd pmos_lvt l=40n nfin=1      $ 4 uA unit
Npbfb  nbd gr sbf vdd pmos_lvt l=40n nfin=1
Npbfc  nbd gr sbf vdd pmos_lvt l=40n nfin=1
Npbfd  nbd gr sbf vdd pmos_lvt l=40n nfin=1
Nbda   nbd nbd vss vss nmos_lvt l=40n nfin=1
Nbdb   nbd nbd vss vss nmos_lvt l=40n nfin=1
Nxbd   nbd holdb vss vss nmos_lvt l=20n nfin=1   $ hold = 0: sink off

* vmid buffer: A2 with a PMOS pair (input range down to 0.31 V at 0.665 V), NMOS mirror load
* Eight pair units a side and degenerated loads hold vmid's offset to 8.9 mV (sigma, 30 seeds at tt).
* The buffer stays on while en = 1. In lock a 4 uA keeper replaces the 80 uA sink, so vmid never floats
* and both hold-gate devices see at least 0.2 V of reverse gate drive.
Nsw2   tb2 enb vdd vdd pmos_lvt l=20n nfin=4     $ tail switch, on while en = 1
Ntb    tb vbp tb2 vdd pmos_lvt l=40n nfin=4      $ tail about 4 uA
Nib1a  db vmid tb vdd pmos_lvt l=20n nfin=1      $ input at vmid (non-inverting side)
Nib1b  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1c  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1d  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1e  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1f  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1g  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1h  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib2a  gb vm tb vdd pmos_lvt l=20n nfin=1        $ input at the divider tap vm
Nib2b  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2c  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2d  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2e  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2f  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2g  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2h  gb vm tb vdd pmos_lvt l=20n nfin=1
Rsm1   sm1 vss {25k*rspread}                     $ 50 mV at 2 uA: the loads' mismatch counts 2.2x less
Nbm1a  db db sm1 vss nmos_lvt l=40n nfin=1       $ mirror load
Nbm1b  db db sm1 vss nmos_lvt l=40n nfin=1
Nbm1c  db db sm1 vss nmos_lvt l=40n nfin=1
Nbm1d  db db sm1 vss nmos_lvt l=40n nfin=1
Rsm2   sm2 vss {25k*rspread}
Nbm2a  gb db sm2 vss nmos_lvt l=40n nfin=1       $ gb drives Npo
Nbm2b  gb db sm2 vss nmos_lvt l=40n nfin=1
Nbm2c  gb db sm2 vss nmos_lvt l=40n nfin=1
Nbm2d  gb db sm2 vss nmos_lvt l=40n nfin=1
Npo    vmid gb vdd vdd pmos_lvt l=20n nfin=16    $ source: at least 0.3 mA at full gate drive
Nska   vmid nbd vss vss nmos_lvt l=40n nfin=10   $ sink: 20x the 4 uA unit, 80 uA in hold
Nskb   vmid nbd vss vss nmos_lvt l=40n nfin=10
Nskc   vmid nbd vss vss nmos_lvt l=40n nfin=10
Nskd   vmid nbd vss vss nmos_lvt l=40n nfin=10
Nkp    vmid vbn vss vss nmos_lvt l=40n nfin=4    $ keeper: 4 uA from vbn, sets Npo's current in lock
Cm     gb cz {100f*cspread}                      $ Miller capacitor
Rz     cz vmid {2k*rspread}
Nxgc   gb en vdd vdd pmos_lvt l=20n nfin=2       $ en = 0: Npo off

* wire load
Cw1  enb vss {cwire}
Cw2  holdb vss {cwire}
Cw3  vbp vss {cwire}
Cw4  vbn vss {cwire}
Cw5  sb vss {cwire}
Cw6  su vss {cwire}
Cw7  vk vss {cwire}
Cw8  vm vss {cwire}
Cw9  dvb vss {cwire}
Cw10 ta vss {cwire}
Cw11 da vss {cwire}
Cw12 gr vss {cwire}
Cw13 vu vss {cwire}
Cw14 iu_cp vss {cwire}
Cw15 iu_vco vss {cwire}
Cw16 nbd vss {cwire}
Cw17 tb2 vss {cwire}
Cw18 tb vss {cwire}
Cw19 db vss {cwire}
Cw20 gb vss {cwire}
Cw21 vmid vss {cwire}
Cw22 cz vss {cwire}
Cw23 gf vss {cwire}
Cw24 den vss {cwire}
Cw25 denb vss {cwire}
Cw26 dens vss {cwire}
Cw27 spr vss {cwire}
Cw28 scp vss {cwire}
Cw29 svc vss {cwire}
Cw30 sbf vss {cwire}
Cw31 sm1 vss {cwire}
Cw32 sm2 vss {cwire}
.ends akerin_bias
