* ss_cold vdd=0.735
.include 7nm_SS.pm
.option seed=1 method=trap
.temp -40
.param vdd=0.735
.param rspread=1.2
.param cspread=1.2
.param cwire=0.15f
