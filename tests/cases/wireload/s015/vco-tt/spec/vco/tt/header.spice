* tt
.include 7nm_TT.pm
.option seed=1 method=trap
.temp 25
.param vdd=0.7
.param rspread=1.0
.param cspread=1.0
.param cwire=0.15f
