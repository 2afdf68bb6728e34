* transient that dies part way and quits with exit code 0
* The source's square root goes negative at 5 ps, so the step collapses and the run is aborted,
* yet quit at the end of the control block exits 0 and a part of the table is written.
V1 in 0 1
B1 a 0 v = v(in) * sqrt(5p - time)
R1 a 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 1p 10p
wrdata part.txt v(a)
quit
.endc
.end
