Akerin selstop bench: the ring stops while the output is on the VCO, then sel_vco falls
.include case.inc
.options method=trap

* supplies ramp from vdd0 in 0.1 ns under reset, in place of an operating point that the flops' keepers
* make bistable; a tail run starts at vdd from the first part's nodes
Vdrv vdrv 0 pwl(0 {vdd0} 0.1n {vdd})
Vsel vdds 0 pwl(0 {vdd0} 0.1n {vdd})
Vbuf vddb 0 pwl(0 {vdd0} 0.1n {vdd})

* ref, 312.5 MHz behind 1 kOhm, from refa to refb first at tref0
* Behind a 3-fin inverter, ref stalled trap at a 10 ps maximum step in the tail.
Vref refs 0 pulse({refa} {refb} {tref0} {edge} {edge} {tref/2 - edge} {tref})
Rref refs ref 1k

* ck, 5 GHz behind a 4/5-fin inverter; the source gives ncyc pulses and then rests, so ck parks at the
* complement of ckrest
Vcki cki 0 pulse({ckrest} {ckpulse} {tck0} {edge} {edge} {tck/2 - edge} {tck} {ncyc})
Ncs_n ck cki 0    0    nmos_lvt l=20n nfin=4
Ncs_p ck cki vdrv vdrv pmos_lvt l=20n nfin=5

* static controls behind 1 kOhm with real edges: reset, then the VCO, then bypass
Vrst rsts 0 pwl(0 {rst0} {trst} {rst0} {trst + edge} {vdd})
Rrst rsts rst_n 1k
Vselv sels 0 pwl(0 {sel0} {tsel1} {sel0} {tsel1 + edge} {sel1} {tsel0} {sel1} {tsel0 + edge} 0)
Rsel sels sel_vco 1k

xsel vdds 0 ref ck sel_vco rst_n selout akerin_selector
xbuf vddb 0 selout out akerin_outbuf
Cload out 0 20f

.tran 0.5p {tstop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata selstop.txt v(ref) v(selout) v(out) v(xsel.en_ref) v(xsel.en_vco) v(xsel.release)
set filetype=ascii
write nodes.raw
.endc
.end
