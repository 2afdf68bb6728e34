* Akerin loop filter
.subckt akerin_lpf vss vctrl vmid hold holdb

* zero and integrator
R1     vctrl  nz   {5k*rspread}      $ with C1: zero at 1.6 MHz, about fc/5
C1     nz     vss  {20p*cspread}
C2     vctrl  vss  {0.67p*cspread}   $ C1/C2 = 30: pole at 49 MHz

* hold gate
* Both devices conduct at vmid (0.31..0.34 V). 16 fins each halve the first cut's resistance, so that C1
* charges mostly through R1 and vctrl lags vmid by a small share of C1's error. In lock the bias block
* keeps vmid driven, so each device sits at least 0.2 V below threshold and leaks under a nanoampere into
* vctrl. The kit's cards carry no junction diodes on these instances, so the PMOS bulk on holdb draws no
* current.
Nhn    vctrl  hold  vmid  vss    nmos_lvt l=20n nfin=16
Nhp    vctrl  holdb vmid  holdb  pmos_lvt l=20n nfin=16

* wire load
Cw1    vctrl  vss  {cwire}
Cw2    nz     vss  {cwire}
.ends akerin_lpf
