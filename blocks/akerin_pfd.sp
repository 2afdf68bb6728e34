* akerin_pfd: tri-state phase-frequency detector with reset delay and enable.
*
*   Two static resettable edge flops with D = 1: up rises on ref's rising edge, dn on fb's; when both
*   are high, rst clears both after the delay of the AND path. en = 0 holds rst high, so up = dn = 0
*   (upb = dnb = 1) for as long as en is low.
*
* One flop (clock ck = ref or fb), two static set-reset latches:
*   arm   a = NOT(rst OR (ck AND ab)),  ab = NOT a    a is set while ck is low, cleared by rst and held
*                                                    cleared while ck stays high (AOI21 + inverter)
*   out   qb = NOT(rstb AND ((ck AND a) OR q)), q = NOT qb
*                                                    q is set by ck rising while armed, held until rst
* Static, not TSPC: no node floats for the 1.6 ns half period, so hot leakage of the kit's LVT devices
* can't decay a state (a dynamic PFD was not tried).
*
* Reset: rst = NAND(en, delayed NAND(qu, qd)) = en' OR (qu AND qd), through two inverters of delay.
* The chain is the shortest that gives the pump's switches full pulses for the smallest phase error
* (the dead zone): see benches/pfdcp_dev.sp for the minimum pulse width it gives.
*
* Outputs: true and complement with equal delay from q: up = INV(INV(q)); upb = INV(TG(q)), the always-on
* transmission gate standing in for the first inverter's delay (skew <= 3 ps). Each output drives one
* steering switch gate of akerin_cp (6 fins PMOS on up/upb, 4 fins NMOS on dn/dnb) plus wire.
*
* Sizes: every device L = 20 nm (logic, speed only). The kit's LVT NMOS and PMOS are close in drive, so
* gates use equal fins; stacks of three get 2 fins. Bulk of NMOS at vss, of PMOS at vdd.
*
* Ports: vdd vss ref fb en up upb dn dnb. Inputs 0..vdd.
.subckt akerin_pfd vdd vss ref fb en up upb dn dnb

* ================= up flop (clock ref) =================
* arm latch: au = NOT(rst OR (ref AND aub))
Nua_n1 au   rst  vss  vss nmos_lvt l=20n nfin=1   $ reset pull-down, min size (one gate load)
Nua_n2 au   ref  ua1  vss nmos_lvt l=20n nfin=1   $ hold-cleared path, min size: not timing critical
Nua_n3 ua1  aub  vss  vss nmos_lvt l=20n nfin=1   $ min size
Nua_p1 ua2  rst  vdd  vdd pmos_lvt l=20n nfin=2   $ series with the pair below: 2 fins to re-arm fast
Nua_p2 au   ref  ua2  vdd pmos_lvt l=20n nfin=2   $ re-arms while ref is low
Nua_p3 au   aub  ua2  vdd pmos_lvt l=20n nfin=2   $ keeps the arm set while ref is high
Nuai_n aub  au   vss  vss nmos_lvt l=20n nfin=1   $ feedback inverter, min size
Nuai_p aub  au   vdd  vdd pmos_lvt l=20n nfin=1   $ min size
* output latch: qub = NOT(rstb AND ((ref AND au) OR qu))
Nuq_n1 qub  rstb uq1  vss nmos_lvt l=20n nfin=2   $ top of a 3-stack on the set path: 2 fins for speed
Nuq_n2 uq1  ref  uq2  vss nmos_lvt l=20n nfin=2   $ set path (ref rising): this edge is the phase
Nuq_n3 uq2  au   vss  vss nmos_lvt l=20n nfin=2   $ set path
Nuq_n4 uq1  qu   vss  vss nmos_lvt l=20n nfin=1   $ hold path, min size
Nuq_p1 qub  rstb vdd  vdd pmos_lvt l=20n nfin=2   $ reset pull-up: 2 fins, the reset edge sets the pulse end
Nuq_p2 uq3  qu   vdd  vdd pmos_lvt l=20n nfin=1   $ hold-high path, min size
Nuq_p3 qub  ref  uq3  vdd pmos_lvt l=20n nfin=1   $ min size
Nuq_p4 qub  au   uq3  vdd pmos_lvt l=20n nfin=1   $ min size
Nuqi_n qu   qub  vss  vss nmos_lvt l=20n nfin=2   $ q drives the NAND, the feedback and two output paths
Nuqi_p qu   qub  vdd  vdd pmos_lvt l=20n nfin=2   $ same
* true output: two inverters
Nuo1_n uo1  qu   vss  vss nmos_lvt l=20n nfin=2   $ first stage, 2 fins: faster than the TG path by ~1 ps (skew)
Nuo1_p uo1  qu   vdd  vdd pmos_lvt l=20n nfin=2   $ same
Nuo2_n up   uo1  vss  vss nmos_lvt l=20n nfin=3   $ drives one pump switch gate (6 fins PMOS / 4 NMOS) and wire
Nuo2_p up   uo1  vdd  vdd pmos_lvt l=20n nfin=3   $ same
* complement output: always-on TG + inverter (matches the first inverter's delay)
Nutg_n qu   vdd  ut1  vss nmos_lvt l=20n nfin=1   $ gate at vdd: always on; 1 fin matches the inverter's delay
Nutg_p qu   vss  ut1  vdd pmos_lvt l=20n nfin=1   $ gate at vss: always on
Nuob_n upb  ut1  vss  vss nmos_lvt l=20n nfin=3   $ same as the true output's last stage
Nuob_p upb  ut1  vdd  vdd pmos_lvt l=20n nfin=3   $ same

* ================= dn flop (clock fb): a copy of the up flop =================
Nda_n1 ad   rst  vss  vss nmos_lvt l=20n nfin=1   $ as Nua_n1
Nda_n2 ad   fb   da1  vss nmos_lvt l=20n nfin=1   $ as Nua_n2
Nda_n3 da1  adb  vss  vss nmos_lvt l=20n nfin=1   $ as Nua_n3
Nda_p1 da2  rst  vdd  vdd pmos_lvt l=20n nfin=2   $ as Nua_p1
Nda_p2 ad   fb   da2  vdd pmos_lvt l=20n nfin=2   $ as Nua_p2
Nda_p3 ad   adb  da2  vdd pmos_lvt l=20n nfin=2   $ as Nua_p3
Ndai_n adb  ad   vss  vss nmos_lvt l=20n nfin=1   $ as Nuai_n
Ndai_p adb  ad   vdd  vdd pmos_lvt l=20n nfin=1   $ as Nuai_p
Ndq_n1 qdb  rstb dq1  vss nmos_lvt l=20n nfin=2   $ as Nuq_n1
Ndq_n2 dq1  fb   dq2  vss nmos_lvt l=20n nfin=2   $ as Nuq_n2
Ndq_n3 dq2  ad   vss  vss nmos_lvt l=20n nfin=2   $ as Nuq_n3
Ndq_n4 dq1  qd   vss  vss nmos_lvt l=20n nfin=1   $ as Nuq_n4
Ndq_p1 qdb  rstb vdd  vdd pmos_lvt l=20n nfin=2   $ as Nuq_p1
Ndq_p2 dq3  qd   vdd  vdd pmos_lvt l=20n nfin=1   $ as Nuq_p2
Ndq_p3 qdb  fb   dq3  vdd pmos_lvt l=20n nfin=1   $ as Nuq_p3
Ndq_p4 qdb  ad   dq3  vdd pmos_lvt l=20n nfin=1   $ as Nuq_p4
Ndqi_n qd   qdb  vss  vss nmos_lvt l=20n nfin=2   $ as Nuqi_n
Ndqi_p qd   qdb  vdd  vdd pmos_lvt l=20n nfin=2   $ as Nuqi_p
Ndo1_n do1  qd   vss  vss nmos_lvt l=20n nfin=2   $ as Nuo1_n
Ndo1_p do1  qd   vdd  vdd pmos_lvt l=20n nfin=2   $ as Nuo1_p
Ndo2_n dn   do1  vss  vss nmos_lvt l=20n nfin=3   $ as Nuo2_n
Ndo2_p dn   do1  vdd  vdd pmos_lvt l=20n nfin=3   $ as Nuo2_p
Ndtg_n qd   vdd  dt1  vss nmos_lvt l=20n nfin=1   $ as Nutg_n
Ndtg_p qd   vss  dt1  vdd pmos_lvt l=20n nfin=1   $ as Nutg_p
Ndob_n dnb  dt1  vss  vss nmos_lvt l=20n nfin=3   $ as Nuob_n
Ndob_p dnb  dt1  vdd  vdd pmos_lvt l=20n nfin=3   $ as Nuob_p

* ================= reset: rst = NAND(en, delay(NAND(qu, qd))), rstb = NOT rst =================
Nrn_n1 nq   qu   rn1  vss nmos_lvt l=20n nfin=2   $ AND of the two flops: 2-stack, 2 fins
Nrn_n2 rn1  qd   vss  vss nmos_lvt l=20n nfin=2   $ same
Nrn_p1 nq   qu   vdd  vdd pmos_lvt l=20n nfin=1   $ min size (the falling edge of nq starts the reset)
Nrn_p2 nq   qd   vdd  vdd pmos_lvt l=20n nfin=1   $ min size
Nrd1_n rd1  nq   vss  vss nmos_lvt l=20n nfin=1   $ delay inverter, min size: sets the dead-zone margin
Nrd1_p rd1  nq   vdd  vdd pmos_lvt l=20n nfin=1   $ min size
Nrd2_n rd2  rd1  vss  vss nmos_lvt l=20n nfin=1   $ delay inverter, min size
Nrd2_p rd2  rd1  vdd  vdd pmos_lvt l=20n nfin=1   $ min size
Nre_n1 rst  en   re1  vss nmos_lvt l=20n nfin=2   $ NAND with en: 2-stack, 2 fins
Nre_n2 re1  rd2  vss  vss nmos_lvt l=20n nfin=2   $ same
Nre_p1 rst  en   vdd  vdd pmos_lvt l=20n nfin=2   $ en = 0 forces rst high
Nre_p2 rst  rd2  vdd  vdd pmos_lvt l=20n nfin=2   $ rst rising: drives 4 gate loads of the flops
Nrb_n  rstb rst  vss  vss nmos_lvt l=20n nfin=2   $ rstb drives the two output latches' reset devices
Nrb_p  rstb rst  vdd  vdd pmos_lvt l=20n nfin=2   $ same

* ================= wire load on every net =================
Cw1  au   vss {cwire}
Cw2  aub  vss {cwire}
Cw3  ua1  vss {cwire}
Cw4  ua2  vss {cwire}
Cw5  qub  vss {cwire}
Cw6  qu   vss {cwire}
Cw7  uq1  vss {cwire}
Cw8  uq2  vss {cwire}
Cw9  uq3  vss {cwire}
Cw10 uo1  vss {cwire}
Cw11 ut1  vss {cwire}
Cw12 up   vss {cwire}
Cw13 upb  vss {cwire}
Cw14 ad   vss {cwire}
Cw15 adb  vss {cwire}
Cw16 da1  vss {cwire}
Cw17 da2  vss {cwire}
Cw18 qdb  vss {cwire}
Cw19 qd   vss {cwire}
Cw20 dq1  vss {cwire}
Cw21 dq2  vss {cwire}
Cw22 dq3  vss {cwire}
Cw23 do1  vss {cwire}
Cw24 dt1  vss {cwire}
Cw25 dn   vss {cwire}
Cw26 dnb  vss {cwire}
Cw27 nq   vss {cwire}
Cw28 rn1  vss {cwire}
Cw29 rd1  vss {cwire}
Cw30 rd2  vss {cwire}
Cw31 rst  vss {cwire}
Cw32 re1  vss {cwire}
Cw33 rstb vss {cwire}
.ends akerin_pfd
