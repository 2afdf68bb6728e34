* Akerin phase detector
.subckt akerin_pfd vdd vss ref fb en up upb dn dnb

* up flop, clocked by ref
* arm latch
Nua_n1 au   rst  vss  vss nmos_lvt l=20n nfin=1
Nua_n2 au   ref  ua1  vss nmos_lvt l=20n nfin=1
Nua_n3 ua1  aub  vss  vss nmos_lvt l=20n nfin=1
Nua_p1 ua2  rst  vdd  vdd pmos_lvt l=20n nfin=2
Nua_p2 au   ref  ua2  vdd pmos_lvt l=20n nfin=2
Nua_p3 au   aub  ua2  vdd pmos_lvt l=20n nfin=2
Nuai_n aub  au   vss  vss nmos_lvt l=20n nfin=1
Nuai_p aub  au   vdd  vdd pmos_lvt l=20n nfin=1

* output latch
Nuq_n1 qub  rstb uq1  vss nmos_lvt l=20n nfin=2
Nuq_n2 uq1  ref  uq2  vss nmos_lvt l=20n nfin=2
Nuq_n3 uq2  au   vss  vss nmos_lvt l=20n nfin=2
Nuq_n4 uq1  qu   vss  vss nmos_lvt l=20n nfin=1
Nuq_p1 qub  rstb vdd  vdd pmos_lvt l=20n nfin=2
Nuq_p2 uq3  qu   vdd  vdd pmos_lvt l=20n nfin=1
Nuq_p3 qub  ref  uq3  vdd pmos_lvt l=20n nfin=1
Nuq_p4 qub  au   uq3  vdd pmos_lvt l=20n nfin=1
Nuqi_n qu   qub  vss  vss nmos_lvt l=20n nfin=2
Nuqi_p qu   qub  vdd  vdd pmos_lvt l=20n nfin=2

* true output, two inverters
Nuo1_n uo1  qu   vss  vss nmos_lvt l=20n nfin=2   $ 2 fins: matches the complement path within 1 ps
Nuo1_p uo1  qu   vdd  vdd pmos_lvt l=20n nfin=2
Nuo2_n up   uo1  vss  vss nmos_lvt l=20n nfin=3
Nuo2_p up   uo1  vdd  vdd pmos_lvt l=20n nfin=3

* complement output, gate and inverter
Nutg_n qu   vdd  ut1  vss nmos_lvt l=20n nfin=1   $ always on: matches the true path's first inverter
Nutg_p qu   vss  ut1  vdd pmos_lvt l=20n nfin=1
Nuob_n upb  ut1  vss  vss nmos_lvt l=20n nfin=3
Nuob_p upb  ut1  vdd  vdd pmos_lvt l=20n nfin=3

* dn flop, a copy of the up flop
Nda_n1 ad   rst  vss  vss nmos_lvt l=20n nfin=1
Nda_n2 ad   fb   da1  vss nmos_lvt l=20n nfin=1
Nda_n3 da1  adb  vss  vss nmos_lvt l=20n nfin=1
Nda_p1 da2  rst  vdd  vdd pmos_lvt l=20n nfin=2
Nda_p2 ad   fb   da2  vdd pmos_lvt l=20n nfin=2
Nda_p3 ad   adb  da2  vdd pmos_lvt l=20n nfin=2
Ndai_n adb  ad   vss  vss nmos_lvt l=20n nfin=1
Ndai_p adb  ad   vdd  vdd pmos_lvt l=20n nfin=1
Ndq_n1 qdb  rstb dq1  vss nmos_lvt l=20n nfin=2
Ndq_n2 dq1  fb   dq2  vss nmos_lvt l=20n nfin=2
Ndq_n3 dq2  ad   vss  vss nmos_lvt l=20n nfin=2
Ndq_n4 dq1  qd   vss  vss nmos_lvt l=20n nfin=1
Ndq_p1 qdb  rstb vdd  vdd pmos_lvt l=20n nfin=2
Ndq_p2 dq3  qd   vdd  vdd pmos_lvt l=20n nfin=1
Ndq_p3 qdb  fb   dq3  vdd pmos_lvt l=20n nfin=1
Ndq_p4 qdb  ad   dq3  vdd pmos_lvt l=20n nfin=1
Ndqi_n qd   qdb  vss  vss nmos_lvt l=20n nfin=2
Ndqi_p qd   qdb  vdd  vdd pmos_lvt l=20n nfin=2
Ndo1_n do1  qd   vss  vss nmos_lvt l=20n nfin=2
Ndo1_p do1  qd   vdd  vdd pmos_lvt l=20n nfin=2
Ndo2_n dn   do1  vss  vss nmos_lvt l=20n nfin=3
Ndo2_p dn   do1  vdd  vdd pmos_lvt l=20n nfin=3
Ndtg_n qd   vdd  dt1  vss nmos_lvt l=20n nfin=1
Ndtg_p qd   vss  dt1  vdd pmos_lvt l=20n nfin=1
Ndob_n dnb  dt1  vss  vss nmos_lvt l=20n nfin=3
Ndob_p dnb  dt1  vdd  vdd pmos_lvt l=20n nfin=3

* reset NAND of both outputs
Nrn_n1 nq   qu   rn1  vss nmos_lvt l=20n nfin=2
Nrn_n2 rn1  qd   vss  vss nmos_lvt l=20n nfin=2
Nrn_p1 nq   qu   vdd  vdd pmos_lvt l=20n nfin=1
Nrn_p2 nq   qd   vdd  vdd pmos_lvt l=20n nfin=1

* reset delay, two inverters
Nrd1_n rd1  nq   vss  vss nmos_lvt l=20n nfin=1
Nrd1_p rd1  nq   vdd  vdd pmos_lvt l=20n nfin=1
Nrd2_n rd2  rd1  vss  vss nmos_lvt l=20n nfin=1
Nrd2_p rd2  rd1  vdd  vdd pmos_lvt l=20n nfin=1

* enable NAND and rstb
Nre_n1 rst  en   re1  vss nmos_lvt l=20n nfin=2
Nre_n2 re1  rd2  vss  vss nmos_lvt l=20n nfin=2
Nre_p1 rst  en   vdd  vdd pmos_lvt l=20n nfin=2
Nre_p2 rst  rd2  vdd  vdd pmos_lvt l=20n nfin=2
Nrb_n  rstb rst  vss  vss nmos_lvt l=20n nfin=2
Nrb_p  rstb rst  vdd  vdd pmos_lvt l=20n nfin=2

* wire load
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
