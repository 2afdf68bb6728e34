* Akerin loop filter
.subckt akerin_lpf vdd vss vctrl vmid hold holdb

* zero and integrator
R1     vctrl  nz   {5k*rspread}      $ with C1: zero at 1.6 MHz, about fc/5
C1     nz     vss  {20p*cspread}
C2     vctrl  vss  {0.67p*cspread}   $ C1/C2 = 30: pole at 49 MHz

* hold gate
Nhn    vctrl  hold  vmid  vss    nmos_lvt l=20n nfin=16   $ 16 fins: half the first cut's resistance
Nhp    vctrl  holdb vmid  vdd    pmos_lvt l=20n nfin=16   $ well on vdd, never on holdb

* wire load
Cw1    vctrl  vss  {cwire}
Cw2    nz     vss  {cwire}
.ends akerin_lpf
