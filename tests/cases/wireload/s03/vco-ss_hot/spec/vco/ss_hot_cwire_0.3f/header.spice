* ss_hot
.include 7nm_SS.pm
.option seed=1 method=trap
.temp 125
.param vdd=0.665
.param rspread=1.2
.param cspread=1.2
.param cwire=0.3f
