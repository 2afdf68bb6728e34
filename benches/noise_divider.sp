Akerin noise divider bench: the divider at N = 16 with every gate node saved for the noise points
* case.inc holds the corner header and netlist, the run's parameters, the ratio and reset sources and a
* generated .save of the gate nodes
.include case.inc

* supplies, one a block and one for the driver and loads
* They ramp up from 0 V so that the dynamic nodes start from a defined state.
Vdp vddp 0 pwl(0 0 {tramp} {vdd})
Vds vdds 0 pwl(0 0 {tramp} {vdd})
Vdb vddb 0 pwl(0 0 {tramp} {vdd})
Vdk vddk 0 pwl(0 0 {tramp} {vdd})

* clock: pulse source behind a two-inverter driver (3 then 6 fins)
Vck cks 0 pulse({vdd} 0 {tramp} {tedge} {tedge} {tlow} {tck})
Nd1p ckb cks vddb vddb pmos_lvt l=20n nfin=3
Nd1n ckb cks 0 0 nmos_lvt l=20n nfin=3
Nd2p ck ckb vddk vddk pmos_lvt l=20n nfin=6
Nd2n ck ckb 0 0 nmos_lvt l=20n nfin=6
Cwck ckb 0 {cwire}

* ratio controls and reset, each behind 1 kOhm
Rcm4 m4_s m4 1000
Rcs1 s1_s s1 1000
Rcs0 s0_s s0 1000
Rrst rst_s rst_n 1000

* divider
Xps vddp 0 ck mc p akerin_prescaler
Xsw vdds 0 p m4 s1 s0 rst_n mc fb akerin_swallow

* fb load: three 3-fin inverters (the detector's input)
Nl1p fbl1 fb vddb vddb pmos_lvt l=20n nfin=3
Nl1n fbl1 fb 0 0 nmos_lvt l=20n nfin=3
Nl2p fbl2 fb vddb vddb pmos_lvt l=20n nfin=3
Nl2n fbl2 fb 0 0 nmos_lvt l=20n nfin=3
Nl3p fbl3 fb vddb vddb pmos_lvt l=20n nfin=3
Nl3n fbl3 fb 0 0 nmos_lvt l=20n nfin=3
Cwl1 fbl1 0 {cwire}
Cwl2 fbl2 0 {cwire}
Cwl3 fbl3 0 {cwire}

* The circuit and the transient are the divider fit's, so the same run gives t_div.
.options method=trap
.tran {tstep} {tstop} 0 {tmax}
.save v(ck) v(fb) v(mc) v(p) v(xps.q2) i(Vdp) i(Vds) i(Vdk)
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata tr.txt v(ck) v(fb) v(mc) v(p) v(xps.q2) i(Vdp) i(Vds) i(Vdk)
wrdata nodes.tsv all
.endc
.end
