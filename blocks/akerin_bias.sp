* akerin_bias: Akerin's bias: beta multiplier with start-up, V/R current reference, buffered vmid.
*
* 1. Beta multiplier (Nbn1 1x, Nbn2 4x over R_b, PMOS mirror 1:1): about 2 uA a branch, so that
*    vbn biases an NMOS of l = 40n at about 1 uA a fin and vbp a PMOS of l = 40n at about 1 uA a fin.
*    Start-up: Nsm copies the branch current into R_su (1 MOhm to enb). In the zero-current state su sits
*    at 0 V and Nst injects into vbn; once the multiplier runs, su rises to ~vdd and Nst is off.
*    With en = 0, enb = vdd pulls su to vdd through R_su (no current), and Nxbn/Nxbp park vbn/vbp.
* 2. V/R reference: amplifier A1 (NMOS pair, PMOS mirror load) forces vk = 0.6*vdd (divider) across
*    R_u = 105 kOhm through Npr: I_u = 0.6*vdd/R_u = 4.0 uA at 0.7 V. Mirrors of Npr (l = 40n):
*      iu_cp   4 fins   I_u = 4 uA  (pump unit)
*      iu_vco 16 fins   I0 = 4*I_u = 16 uA: with the VCO's R_deg = 9.4 kOhm, V0 = I0*R_deg = 0.15 V at 0.7 V;
*                       R_u and R_deg are the same kind of resistor, so rspread cancels in V0.
*    Both outputs source into the receiving block's NMOS diode (0.3..0.45 V).
* 3. vmid = 0.465*vdd: divider tap vm buffered by A2 (PMOS pair: its input range reaches 0.31 V at
*    0.665 V where an NMOS pair's tail would have no headroom) driving a PMOS source device Npo;
*    the sink Nsk is 20x a V/R-reference unit (80 uA at tt, >= 66 uA with R_u at 1.2x). Miller
*    compensation Cm + Rz (the filter's 0.67 pF hangs on vmid through the hold gate).
*    Active only while hold = 1 and en = 1; with hold = 0 the output floats (the filter keeps vctrl).
* The divider (1 MOhm, 0.7 uA) is cut by Nxdv while en = 0.
*
* Ports: vdd vss en hold vbn vbp iu_cp iu_vco vmid
.subckt akerin_bias vdd vss en hold vbn vbp iu_cp iu_vco vmid

* ---- control inverters
Nen_n  enb en vss vss nmos_lvt l=20n nfin=1      $ static control: minimum size
Nen_p  enb en vdd vdd pmos_lvt l=20n nfin=1      $ drives R_su and two gates
Nho_n  holdb hold vss vss nmos_lvt l=20n nfin=1  $ static control
Nho_p  holdb hold vdd vdd pmos_lvt l=20n nfin=1

* ---- 1. beta multiplier, ~2 uA a branch (subthreshold: dVgs = n*Vt*ln4 ~ 50 mV over R_b)
Nbp1   vbp vbp vdd vdd pmos_lvt l=40n nfin=2     $ PMOS diode: vbp, 1 uA a fin at l = 40n
Nbn2   vbp vbn sb vss nmos_lvt l=40n nfin=8      $ 4x device over R_b
Rb     sb vss {25k*rspread}                      $ sets the branch current: ~50 mV / 25 kOhm
Nbp2   vbn vbp vdd vdd pmos_lvt l=40n nfin=2     $ mirror 1:1 into the NMOS diode
Nbn1   vbn vbn vss vss nmos_lvt l=40n nfin=2     $ NMOS diode: vbn, 1 uA a fin at l = 40n
* start-up, self-disabling
Nsm    su vbp vdd vdd pmos_lvt l=40n nfin=1      $ copies ~1 uA into R_su: su -> ~vdd when running
Rsu    su enb {1Meg*rspread}                     $ pulls su low (start) while en = 1, high while en = 0
Nst    vbn su vdd vdd pmos_lvt l=20n nfin=1      $ start-up injection, ~40 uA when su = 0 (start < 10 ns)
Nxbn   vbn enb vss vss nmos_lvt l=20n nfin=2     $ en = 0: vbn to vss
Nxbp   vbp en vdd vdd pmos_lvt l=20n nfin=2      $ en = 0: vbp to vdd

* ---- divider: vk = 0.6*vdd (V/R reference), vm = 0.465*vdd (vmid)
Rd1    vdd vk {400k*rspread}
Rd2    vk vm {135k*rspread}
Rd3    vm dvb {465k*rspread}
Nxdv   dvb en vss vss nmos_lvt l=20n nfin=4      $ cuts the divider while en = 0; ~1 kOhm, 0.1% of Rd3

* ---- 2. V/R reference: A1 forces vk on R_u
Nta    ta vbn vss vss nmos_lvt l=40n nfin=4      $ tail ~4 uA (gm ~ 60 uS a side)
Nia1   da vu ta vss nmos_lvt l=20n nfin=4        $ input at vu (mirror side: non-inverting)
Nia2   gr vk ta vss nmos_lvt l=20n nfin=4        $ input at vk; common mode 0.4..0.44 V: NMOS pair fits
Npa1   da da vdd vdd pmos_lvt l=40n nfin=2       $ mirror load, l = 40n for gain
Npa2   gr da vdd vdd pmos_lvt l=40n nfin=2       $ mirror load; gr is A1's output
Ccr    gr vdd {100f*cspread}                     $ dominant pole: loop UGF ~ 0.3 GHz, below the vu pole
Npr    vu gr vdd vdd pmos_lvt l=40n nfin=4       $ reference device: I_u through R_u, 1 uA a fin
Ru     vu vss {105k*rspread}                     $ R_u: 0.42 V / 105 kOhm = 4.0 uA
Nxgr   gr en vdd vdd pmos_lvt l=20n nfin=2       $ en = 0: mirrors off
* mirrors of Npr (same l, same fins per uA)
Npcp   iu_cp gr vdd vdd pmos_lvt l=40n nfin=4    $ I_u = 4 uA to the pump
Npvc   iu_vco gr vdd vdd pmos_lvt l=40n nfin=16  $ I0 = 16 uA to the VCO
Npbf   nbd gr vdd vdd pmos_lvt l=40n nfin=4      $ 4 uA unit for the vmid sink
Nbd    nbd nbd vss vss nmos_lvt l=40n nfin=2     $ NMOS diode of the sink mirror
Nxbd   nbd holdb vss vss nmos_lvt l=20n nfin=1   $ hold = 0: sink off

* ---- 3. vmid buffer (hold = 1): A2, PMOS input pair, NMOS mirror load
Nsw2   tb2 holdb vdd vdd pmos_lvt l=20n nfin=4   $ tail switch, on while hold = 1
Ntb    tb vbp tb2 vdd pmos_lvt l=40n nfin=4      $ tail ~4 uA from vbp
Nib1   db vmid tb vdd pmos_lvt l=20n nfin=4      $ input at vmid (mirror side: non-inverting)
Nib2   gb vm tb vdd pmos_lvt l=20n nfin=4        $ input at the divider tap vm (gate only)
Nbm1   db db vss vss nmos_lvt l=40n nfin=2       $ mirror load
Nbm2   gb db vss vss nmos_lvt l=40n nfin=2       $ mirror load; gb drives Npo
Npo    vmid gb vdd vdd pmos_lvt l=20n nfin=16    $ source device: >= 0.3 mA at full gate drive
Nsk    vmid nbd vss vss nmos_lvt l=40n nfin=40   $ sink: 20x the 4 uA unit = 80 uA
Cm     gb cz {100f*cspread}                      $ Miller capacitor: UGF ~ 80 MHz
Rz     cz vmid {2k*rspread}                      $ nulling resistor ~ 1/gm(Npo) + margin
Nxgb   gb hold vdd vdd pmos_lvt l=20n nfin=2     $ hold = 0: Npo off
Nxgc   gb en vdd vdd pmos_lvt l=20n nfin=2       $ en = 0: Npo off

* ---- estimated wire load on every net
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
.ends akerin_bias
