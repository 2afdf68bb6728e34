* Akerin 4/5 prescaler
.subckt akerin_prescaler vdd vss ck mc p

* FF1, nand of q2b, q3b
Np11a m11 q2b vdd vdd pmos_lvt l=20n nfin=2
Np11b m11 q3b vdd vdd pmos_lvt l=20n nfin=2
Np11c x1 ck m11 vdd pmos_lvt l=20n nfin=2
Nn11a x1 q2b n11 vss nmos_lvt l=20n nfin=2
Nn11b n11 q3b vss vss nmos_lvt l=20n nfin=2
Np12 y1 ck vdd vdd pmos_lvt l=20n nfin=2
Nn12a y1 x1 n12 vss nmos_lvt l=20n nfin=3  $ 3 fins: y1 falls fast, short dip on q1b
Nn12b n12 ck vss vss nmos_lvt l=20n nfin=3
Np13 q1b y1 vdd vdd pmos_lvt l=20n nfin=2
Nn13a q1b y1 n13 vss nmos_lvt l=20n nfin=2
Nn13b n13 ck vss vss nmos_lvt l=20n nfin=2

* FF2, q1 delayed
Np21a m21 q1b vdd vdd pmos_lvt l=20n nfin=2
Np21b x2 ck m21 vdd pmos_lvt l=20n nfin=2
Nn21 x2 q1b vss vss nmos_lvt l=20n nfin=2
Np22 y2 ck vdd vdd pmos_lvt l=20n nfin=2
Nn22a y2 x2 n22 vss nmos_lvt l=20n nfin=3
Nn22b n22 ck vss vss nmos_lvt l=20n nfin=3
Np23 q2 y2 vdd vdd pmos_lvt l=20n nfin=3  $ 3 fins: drives FF3, q2b and p's chain
Nn23a q2 y2 n23 vss nmos_lvt l=20n nfin=2
Nn23b n23 ck vss vss nmos_lvt l=20n nfin=2

* FF3, nand of q2, mc
Np31a m31 q2 vdd vdd pmos_lvt l=20n nfin=2
Np31b m31 mc vdd vdd pmos_lvt l=20n nfin=2
Np31c x3 ck m31 vdd pmos_lvt l=20n nfin=2
Nn31a x3 q2 n31 vss nmos_lvt l=20n nfin=2  $ q2 next to x3: it moves last
Nn31b n31 mc vss vss nmos_lvt l=20n nfin=2
Np32 y3 ck vdd vdd pmos_lvt l=20n nfin=2
Nn32a y3 x3 n32 vss nmos_lvt l=20n nfin=3
Nn32b n32 ck vss vss nmos_lvt l=20n nfin=3
Np33 q3b y3 vdd vdd pmos_lvt l=20n nfin=2
Nn33a q3b y3 n33 vss nmos_lvt l=20n nfin=2
Nn33b n33 ck vss vss nmos_lvt l=20n nfin=2

* loop inverter, q2 to q2b
Np41 q2b q2 vdd vdd pmos_lvt l=20n nfin=2
Nn41 q2b q2 vss vss nmos_lvt l=20n nfin=2

* p driver, two inverters
Np51 pb q2b vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: light load on q2b
Nn51 pb q2b vss vss nmos_lvt l=20n nfin=1
Np52 p pb vdd vdd pmos_lvt l=20n nfin=3  $ fan-out 9: p runs at ck/4
Nn52 p pb vss vss nmos_lvt l=20n nfin=3

* wire load
Cw1 ck vss {cwire}
Cw2 mc vss {cwire}
Cw3 p vss {cwire}
Cw4 m11 vss {cwire}
Cw5 x1 vss {cwire}
Cw6 n11 vss {cwire}
Cw7 y1 vss {cwire}
Cw8 n12 vss {cwire}
Cw9 q1b vss {cwire}
Cw10 n13 vss {cwire}
Cw11 m21 vss {cwire}
Cw12 x2 vss {cwire}
Cw13 y2 vss {cwire}
Cw14 n22 vss {cwire}
Cw15 q2 vss {cwire}
Cw16 n23 vss {cwire}
Cw17 m31 vss {cwire}
Cw18 x3 vss {cwire}
Cw19 n31 vss {cwire}
Cw20 y3 vss {cwire}
Cw21 n32 vss {cwire}
Cw22 q3b vss {cwire}
Cw23 n33 vss {cwire}
Cw24 q2b vss {cwire}
Cw25 pb vss {cwire}
.ends akerin_prescaler
