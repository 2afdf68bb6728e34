* Akerin swallow counter
.subckt akerin_swallow vdd vss p m4 s1 s0 rst_n mc fb

* FA, next state of a
Npa1a ma1 bb vdd vdd pmos_lvt l=20n nfin=2
Npa1b ma2 ab vdd vdd pmos_lvt l=20n nfin=2
Npa1c ma1 m4 ma2 vdd pmos_lvt l=20n nfin=2
Npa1d ma1 rst_n vdd vdd pmos_lvt l=20n nfin=2
Npa1e xa p ma1 vdd pmos_lvt l=20n nfin=2
Nna1a xa bb na1 vss nmos_lvt l=20n nfin=3
Nna1b na1 ab na2 vss nmos_lvt l=20n nfin=3
Nna1c na1 m4 na2 vss nmos_lvt l=20n nfin=3
Nna1d na2 rst_n vss vss nmos_lvt l=20n nfin=3  $ rst_n at the foot: a static input
Npa2 ya p vdd vdd pmos_lvt l=20n nfin=2
Nna2a ya xa na3 vss nmos_lvt l=20n nfin=3
Nna2b na3 p vss vss nmos_lvt l=20n nfin=3
Npa3 ab ya vdd vdd pmos_lvt l=20n nfin=2
Nna3a ab ya na4 vss nmos_lvt l=20n nfin=2
Nna3b na4 p vss vss nmos_lvt l=20n nfin=2

* FB, a delayed one cycle
Npb1a mb1 ab vdd vdd pmos_lvt l=20n nfin=2
Npb1b xb p mb1 vdd pmos_lvt l=20n nfin=2
Nnb1 xb ab vss vss nmos_lvt l=20n nfin=2
Npb2 yb p vdd vdd pmos_lvt l=20n nfin=2
Nnb2a yb xb nb2 vss nmos_lvt l=20n nfin=3
Nnb2b nb2 p vss vss nmos_lvt l=20n nfin=3
Npb3 b yb vdd vdd pmos_lvt l=20n nfin=2
Nnb3a b yb nb3 vss nmos_lvt l=20n nfin=2
Nnb3b nb3 p vss vss nmos_lvt l=20n nfin=2

* loop inverter, b to bb
Npb4 bb b vdd vdd pmos_lvt l=20n nfin=2
Nnb4 bb b vss vss nmos_lvt l=20n nfin=2

* FM, registered mc
Npm1a mm1 s1 vdd vdd pmos_lvt l=20n nfin=2
Npm1b mm2 s0 vdd vdd pmos_lvt l=20n nfin=2
Npm1c mm1 bb mm2 vdd pmos_lvt l=20n nfin=2
Npm1d mm3 s0 mm1 vdd pmos_lvt l=20n nfin=2
Npm1e mm3 ab mm1 vdd pmos_lvt l=20n nfin=2
Npm1f mm3 bb mm1 vdd pmos_lvt l=20n nfin=2
Npm1g xm p mm3 vdd pmos_lvt l=20n nfin=2
Nnm1a xm s1 nm1 vss nmos_lvt l=20n nfin=2
Nnm1b nm1 s0 vss vss nmos_lvt l=20n nfin=2
Nnm1c nm1 bb vss vss nmos_lvt l=20n nfin=2
Nnm1d xm s0 nm2 vss nmos_lvt l=20n nfin=3
Nnm1e nm2 ab nm3 vss nmos_lvt l=20n nfin=3
Nnm1f nm3 bb vss vss nmos_lvt l=20n nfin=3
Npm2 ym p vdd vdd pmos_lvt l=20n nfin=2
Nnm2a ym xm nm4 vss nmos_lvt l=20n nfin=3
Nnm2b nm4 p vss vss nmos_lvt l=20n nfin=3
Npm3 mcb ym vdd vdd pmos_lvt l=20n nfin=2
Nnm3a mcb ym nm5 vss nmos_lvt l=20n nfin=2
Nnm3b nm5 p vss vss nmos_lvt l=20n nfin=2

* mc driver
Npm4 mc mcb vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: mc has at least 3 ck periods to settle
Nnm4 mc mcb vss vss nmos_lvt l=20n nfin=2

* fb driver
Npf fb bb vdd vdd pmos_lvt l=20n nfin=4
Nnf fb bb vss vss nmos_lvt l=20n nfin=4

* wire load
Cw1 p vss {cwire}
Cw2 m4 vss {cwire}
Cw3 s1 vss {cwire}
Cw4 s0 vss {cwire}
Cw5 rst_n vss {cwire}
Cw6 mc vss {cwire}
Cw7 fb vss {cwire}
Cw8 ma1 vss {cwire}
Cw9 ma2 vss {cwire}
Cw10 xa vss {cwire}
Cw11 na1 vss {cwire}
Cw12 na2 vss {cwire}
Cw13 ya vss {cwire}
Cw14 na3 vss {cwire}
Cw15 ab vss {cwire}
Cw16 na4 vss {cwire}
Cw17 mb1 vss {cwire}
Cw18 xb vss {cwire}
Cw19 yb vss {cwire}
Cw20 nb2 vss {cwire}
Cw21 b vss {cwire}
Cw22 nb3 vss {cwire}
Cw23 bb vss {cwire}
Cw24 mm1 vss {cwire}
Cw25 mm2 vss {cwire}
Cw26 mm3 vss {cwire}
Cw27 xm vss {cwire}
Cw28 nm1 vss {cwire}
Cw29 nm2 vss {cwire}
Cw30 nm3 vss {cwire}
Cw31 ym vss {cwire}
Cw32 nm4 vss {cwire}
Cw33 mcb vss {cwire}
Cw34 nm5 vss {cwire}
.ends akerin_swallow
