* Akerin loop filter
.subckt akerin_lpf vdd vss vctrl vmid hold holdb

* zero and integrator
R1     vctrl  nz   {5k*rspread}
C1     nz     vss  {20p*cspread}
C2     vctrl  vss  {0.67p*cspread}

* hold gate
Nhn    vctrl  hold  vmid  vss    nmos_lvt l=20n nfin=16   $ 16 fins: C1 charges mostly through R1
Nhp    vctrl  holdb vmid  vdd    pmos_lvt l=20n nfin=16

* wire load
Cw1    vctrl  vss  {cwire}
Cw2    nz     vss  {cwire}
.ends akerin_lpf
