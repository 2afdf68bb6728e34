Akerin selector bench: handovers both ways at swept select times
.include case.inc
.options method=trap

* supplies ramp from 0 V in 0.1 ns under reset, in place of an operating point that the flops' keepers
* make bistable (it fails at ss_cold)
Vdrv vdrv 0 pwl(0 0 0.1n {vdd})
Vsel vdds 0 pwl(0 0 0.1n {vdd})
Vbuf vddb 0 pwl(0 0 0.1n {vdd})

* clock sources: smooth waves with a 16 ps 10-90% edge, as a 20 ps ramp, crossing vdd/2 mid-ramp
* A pulse source's corners are breakpoints, and the step restarts short after each: a sixth of the
* run's time points.
Brefi refi 0 V = {vdd} * (0.5 + 0.5 * tanh(4.4 * tref / tck * sin(2 * pi * (time - tref0 - edge/2) / tref + pi)))
Bcki cki 0 V = {vdd} * (0.5 + 0.5 * tanh(4.4 * sin(2 * pi * (time - tck0 - edge/2) / tck + pi)))

* ref behind a 3-fin inverter
Nrs_n ref refi 0    0    nmos_lvt l=20n nfin=3
Nrs_p ref refi vdrv vdrv pmos_lvt l=20n nfin=3

* ck behind a 4/5-fin inverter
Ncs_n ck cki 0    0    nmos_lvt l=20n nfin=4
Ncs_p ck cki vdrv vdrv pmos_lvt l=20n nfin=5

* reset, then sel_vco high and low in turn, one handover a slot
Vrst rsts 0 pwl(0 0 {trst} 0 {trst + edge} {vdd})
Rrst rsts rst_n 1k
Vselv sels 0 pulse(0 {vdd} {tsel0} {edge} {edge} {tslot - edge} {2*tslot} {nhand/2})
Rsel sels sel_vco 1k

xsel vdds 0 ref ck sel_vco rst_n selout akerin_selector
xbuf vddb 0 selout out akerin_outbuf
Cload out 0 20f

.tran 0.5p {tsel0 + nhand*tslot} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata sel.txt v(selout) v(out) v(xsel.en_ref) v(xsel.en_vco) i(vsel) i(vbuf)
.endc
.end
