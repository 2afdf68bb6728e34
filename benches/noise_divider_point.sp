Akerin noise divider point bench: noise current into one divider node held at its crossing
* case.inc holds the corner header, the cell netlist and generated lines: every gate node held where the
* divider bench's transient was at the node's crossing, and the sense of the held node's current
.include case.inc

* supplies
Vdp vddp 0 {vdd}
Vds vdds 0 {vdd}
Vdb vddb 0 {vdd}

* divider, its series stacks' inner nodes left free
Xps vddp 0 ck mc p akerin_prescaler
Xsw vdds 0 p m4 s1 s0 rst_n mc fb akerin_swallow

* fb load: three 3-fin inverters (the detector's input)
Nl1p fbl1 fb vddb vddb pmos_lvt l=20n nfin=3
Nl1n fbl1 fb 0 0 nmos_lvt l=20n nfin=3
Nl2p fbl2 fb vddb vddb pmos_lvt l=20n nfin=3
Nl2n fbl2 fb 0 0 nmos_lvt l=20n nfin=3
Nl3p fbl3 fb vddb vddb pmos_lvt l=20n nfin=3
Nl3n fbl3 fb 0 0 nmos_lvt l=20n nfin=3

* .noise input, seen by no output
Vnin nin 0 0 ac 1
Rnin nin 0 1k

* One frequency, 1 GHz, where the devices' noise is white. KLU breaks .noise, so the deck names Sparse.
.options sparse
.control
set filetype=ascii
op
write op.raw
noise v(sense) vnin lin 1 1e9 1e9
setplot noise1
write point.raw
.endc
.end
