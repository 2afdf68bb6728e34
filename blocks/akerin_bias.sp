* Akerin bias
.subckt akerin_bias vdd vss en hold vbn vbp iu_cp iu_vco vmid

* control inverters
Nen_n  enb en vss vss nmos_lvt l=20n nfin=1
Nen_p  enb en vdd vdd pmos_lvt l=20n nfin=1
Nho_n  holdb hold vss vss nmos_lvt l=20n nfin=1
Nho_p  holdb hold vdd vdd pmos_lvt l=20n nfin=1

* beta multiplier, 2 uA a branch
* Every device is a one-fin unit, because a 12 mV draw on one device is a third of the 47 mV across Rb.
Nbp1a  vbp vbp vdd vdd pmos_lvt l=40n nfin=1
Nbp1b  vbp vbp vdd vdd pmos_lvt l=40n nfin=1
Nbn2a  vbp vbn sb vss nmos_lvt l=40n nfin=1        $ 8 units against 2: n Vt ln4 across Rb
Nbn2b  vbp vbn sb vss nmos_lvt l=40n nfin=1
Nbn2c  vbp vbn sb vss nmos_lvt l=40n nfin=1
Nbn2d  vbp vbn sb vss nmos_lvt l=40n nfin=1
Nbn2e  vbp vbn sb vss nmos_lvt l=40n nfin=1
Nbn2f  vbp vbn sb vss nmos_lvt l=40n nfin=1
Nbn2g  vbp vbn sb vss nmos_lvt l=40n nfin=1
Nbn2h  vbp vbn sb vss nmos_lvt l=40n nfin=1
Rb     sb vss {25k*rspread}
Nbp2a  vbn vbp vdd vdd pmos_lvt l=40n nfin=1
Nbp2b  vbn vbp vdd vdd pmos_lvt l=40n nfin=1
Nbn1a  vbn vbn vss vss nmos_lvt l=40n nfin=1
Nbn1b  vbn vbn vss vss nmos_lvt l=40n nfin=1

* start-up, off once running
Nsm    su vbp vdd vdd pmos_lvt l=40n nfin=1
Rsu    su enb {1Meg*rspread}
Nst    vbn su vdd vdd pmos_lvt l=20n nfin=1        $ about 40 uA into vbn while su is low
Nxbn   vbn enb vss vss nmos_lvt l=20n nfin=2
Nxbp   vbp en vdd vdd pmos_lvt l=20n nfin=2

* compensated supply divider
Rd1    vdd vk {400k*rspread}
Rd2    vk vm {135k*rspread}
Rd3    vm dvb {465k*rspread}
Cdt    vdd vk {1p*cspread}                         $ Cdt Rd1 = Cdb (Rd2 + Rd3) = 0.4 us
Cdb    vk dvb {0.667p*cspread}
Nxdv   dvb en vss vss nmos_lvt l=20n nfin=4        $ about 1 kOhm, 0.1% of Rd3

* V/R reference, A1 forces vk on Ru
Nta    ta vbn vss vss nmos_lvt l=40n nfin=36       $ 36 uA, so A1 slews Cf within the start

* A1 pair and mirror load, four units a side
Nia1a  da vu ta vss nmos_lvt l=20n nfin=1
Nia1b  da vu ta vss nmos_lvt l=20n nfin=1
Nia1c  da vu ta vss nmos_lvt l=20n nfin=1
Nia1d  da vu ta vss nmos_lvt l=20n nfin=1
Nia2a  gr vk ta vss nmos_lvt l=20n nfin=1
Nia2b  gr vk ta vss nmos_lvt l=20n nfin=1
Nia2c  gr vk ta vss nmos_lvt l=20n nfin=1
Nia2d  gr vk ta vss nmos_lvt l=20n nfin=1
Npa1a  da da vdd vdd pmos_lvt l=40n nfin=1
Npa1b  da da vdd vdd pmos_lvt l=40n nfin=1
Npa1c  da da vdd vdd pmos_lvt l=40n nfin=1
Npa1d  da da vdd vdd pmos_lvt l=40n nfin=1
Npa2a  gr da vdd vdd pmos_lvt l=40n nfin=1
Npa2b  gr da vdd vdd pmos_lvt l=40n nfin=1
Npa2c  gr da vdd vdd pmos_lvt l=40n nfin=1
Npa2d  gr da vdd vdd pmos_lvt l=40n nfin=1
Ccr    gr vdd {0.5p*cspread}                       $ A1's dominant pole: no overshoot at the start

* reference device and Ru
* Each mirror group drops 80 mV on its source resistor at tt, to divide the units' threshold mismatch in
* the current by 2.5. The drop scales with vdd, so Npvc keeps 0.14 V of Vsd at 0.665 V.
Rspr   vdd spr {20k*rspread}
Npra   vu gr spr vdd pmos_lvt l=40n nfin=1
Nprb   vu gr spr vdd pmos_lvt l=40n nfin=1
Nprc   vu gr spr vdd pmos_lvt l=40n nfin=1
Nprd   vu gr spr vdd pmos_lvt l=40n nfin=1
Ru     vu vss {105k*rspread}
Nxgr   gr en vdd vdd pmos_lvt l=20n nfin=2

* gate filter of the fixed-current mirrors
* Rf is shorted while hold = 1 and for about 140 ns after en rises, so that a start with hold low settles
* too. Each bypass is a transmission gate, because a single device's release steps I0.
Rf     gr gf {20Meg*rspread}                       $ 8 kHz pole with Cf
Cf     gf vdd {1p*cspread}
Rdl    en den {4Meg*rspread}
Cdl    den vss {50f*cspread}
Ndl1n  denb den vss vss nmos_lvt l=20n nfin=1
Ndl1p  denb den vdd vdd pmos_lvt l=20n nfin=1
Ndl2n  dens denb vss vss nmos_lvt l=20n nfin=1
Ndl2p  dens denb vdd vdd pmos_lvt l=20n nfin=1
Nbyp   gr dens gf vdd pmos_lvt l=20n nfin=4
Nbypn  gr denb gf vss nmos_lvt l=20n nfin=4
Nbyh   gr holdb gf vdd pmos_lvt l=20n nfin=4
Nbyhn  gr hold gf vss nmos_lvt l=20n nfin=4

* pump unit mirror, I_u
Rscp   vdd scp {20k*rspread}
Npcpa  iu_cp gf scp vdd pmos_lvt l=40n nfin=1
Npcpb  iu_cp gf scp vdd pmos_lvt l=40n nfin=1
Npcpc  iu_cp gf scp vdd pmos_lvt l=40n nfin=1
Npcpd  iu_cp gf scp vdd pmos_lvt l=40n nfin=1

* I0 mirror, 66 I_u
Rsvc   vdd svc {303*rspread}
Npvca  iu_vco gf svc vdd pmos_lvt l=40n nfin=66
Npvcb  iu_vco gf svc vdd pmos_lvt l=40n nfin=66
Npvcc  iu_vco gf svc vdd pmos_lvt l=40n nfin=66
Npvcd  iu_vco gf svc vdd pmos_lvt l=40n nfin=66

* vmid sink mirror, from gr
Rsbf   vdd sbf {20k*rspread}
Npbfa  nbd gr sbf vdd pmos_lvt l=40n nfin=1
Npbfb  nbd gr sbf vdd pmos_lvt l=40n nfin=1
Npbfc  nbd gr sbf vdd pmos_lvt l=40n nfin=1
Npbfd  nbd gr sbf vdd pmos_lvt l=40n nfin=1
Nbda   nbd nbd vss vss nmos_lvt l=40n nfin=1
Nbdb   nbd nbd vss vss nmos_lvt l=40n nfin=1
Nxbd   nbd holdb vss vss nmos_lvt l=20n nfin=1

* vmid buffer A2, sixteen pair units a side
* The PMOS pair takes inputs down to 0.31 V at 0.665 V.
Nsw2   tb2 enb vdd vdd pmos_lvt l=20n nfin=4
Ntb    tb vbp tb2 vdd pmos_lvt l=40n nfin=4
Nib1a  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1b  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1c  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1d  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1e  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1f  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1g  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1h  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1i  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1j  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1k  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1l  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1m  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1n  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1o  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib1p  db vmid tb vdd pmos_lvt l=20n nfin=1
Nib2a  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2b  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2c  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2d  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2e  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2f  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2g  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2h  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2i  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2j  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2k  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2l  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2m  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2n  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2o  gb vm tb vdd pmos_lvt l=20n nfin=1
Nib2p  gb vm tb vdd pmos_lvt l=20n nfin=1

* A2 degenerated mirror load, eight units a side
Rsm1   sm1 vss {25k*rspread}                       $ 50 mV at 2 uA: load mismatch counts 2.2x less
Nbm1a  db db sm1 vss nmos_lvt l=40n nfin=1
Nbm1b  db db sm1 vss nmos_lvt l=40n nfin=1
Nbm1c  db db sm1 vss nmos_lvt l=40n nfin=1
Nbm1d  db db sm1 vss nmos_lvt l=40n nfin=1
Nbm1e  db db sm1 vss nmos_lvt l=40n nfin=1
Nbm1f  db db sm1 vss nmos_lvt l=40n nfin=1
Nbm1g  db db sm1 vss nmos_lvt l=40n nfin=1
Nbm1h  db db sm1 vss nmos_lvt l=40n nfin=1
Rsm2   sm2 vss {25k*rspread}
Nbm2a  gb db sm2 vss nmos_lvt l=40n nfin=1
Nbm2b  gb db sm2 vss nmos_lvt l=40n nfin=1
Nbm2c  gb db sm2 vss nmos_lvt l=40n nfin=1
Nbm2d  gb db sm2 vss nmos_lvt l=40n nfin=1
Nbm2e  gb db sm2 vss nmos_lvt l=40n nfin=1
Nbm2f  gb db sm2 vss nmos_lvt l=40n nfin=1
Nbm2g  gb db sm2 vss nmos_lvt l=40n nfin=1
Nbm2h  gb db sm2 vss nmos_lvt l=40n nfin=1

* vmid output stage
* In lock a 4 uA keeper replaces the 80 uA sink, so that vmid never floats under the filter's hold gate.
Npo    vmid gb vdd vdd pmos_lvt l=20n nfin=16      $ at least 0.3 mA at full drive
Nska   vmid nbd vss vss nmos_lvt l=40n nfin=10     $ 20x the sink mirror: 80 uA in hold
Nskb   vmid nbd vss vss nmos_lvt l=40n nfin=10
Nskc   vmid nbd vss vss nmos_lvt l=40n nfin=10
Nskd   vmid nbd vss vss nmos_lvt l=40n nfin=10
Nkp    vmid vbn vss vss nmos_lvt l=40n nfin=4
Cm     gb cz {100f*cspread}
Rz     cz vmid {2k*rspread}
Nxgc   gb en vdd vdd pmos_lvt l=20n nfin=2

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
