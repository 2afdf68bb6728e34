* akerin_outbuf: output clock buffer, four inverters, non-inverting, for a 20 fF load.
*
* Input from the selector's output NAND; out drives the 20 fF pin load (in the bench, not here).
* Gate capacitance at tt is about 0.12 fF per NMOS+PMOS fin pair (measured: 0.35 fF for 3+3 fins).
* Stages of 2, 8, 24, 64 fins (each NMOS and PMOS) present 0.23, 0.9, 2.8, 7.4 fF: tapers 4, 3, 2.7 and a
* fanout of 2.7 into 20 fF (total effort 87 over four stages, ~3 each: a little under the nominal 4,
* for sharper output edges at the same input load). Output edges ~10 ps at tt.
* Duty: an even chain alternates rising and falling delays, so the PMOS/NMOS imbalance (the kit's LVT
* PMOS is ~10% weaker at equal fins) cancels between stage pairs; fins are equal in each stage.
* Mismatch is a threshold draw per device instance, and a 12 mV shift of one device moved the duty by
* 0.17..0.22% at ss_cold, 5 GHz, for the 1- and 4-fin instances of the first cut (stages 1 and 2): each
* stage is split into n parallel unit instances, which averages its share down by sqrt(n).
* L = 20 nm throughout: a pure speed path. Power at 5 GHz: C*V^2*f with ~32 fF switched = ~80 uW.
*
* Ports: vdd vss in out.
.subckt akerin_outbuf vdd vss in out
Na_n1  b1  in  vss vss nmos_lvt l=20n nfin=1   $ stage 1: 2 fins as 2 x 1; the selector's NAND sees ~0.25 fF
Na_p1  b1  in  vdd vdd pmos_lvt l=20n nfin=1   $ same
Na_n2  b1  in  vss vss nmos_lvt l=20n nfin=1   $ same
Na_p2  b1  in  vdd vdd pmos_lvt l=20n nfin=1   $ same
Nb_n1  b2  b1  vss vss nmos_lvt l=20n nfin=1   $ stage 2: 8 fins as 8 x 1, taper 4
Nb_p1  b2  b1  vdd vdd pmos_lvt l=20n nfin=1   $ same
Nb_n2  b2  b1  vss vss nmos_lvt l=20n nfin=1   $ same
Nb_p2  b2  b1  vdd vdd pmos_lvt l=20n nfin=1   $ same
Nb_n3  b2  b1  vss vss nmos_lvt l=20n nfin=1   $ same
Nb_p3  b2  b1  vdd vdd pmos_lvt l=20n nfin=1   $ same
Nb_n4  b2  b1  vss vss nmos_lvt l=20n nfin=1   $ same
Nb_p4  b2  b1  vdd vdd pmos_lvt l=20n nfin=1   $ same
Nb_n5  b2  b1  vss vss nmos_lvt l=20n nfin=1   $ same
Nb_p5  b2  b1  vdd vdd pmos_lvt l=20n nfin=1   $ same
Nb_n6  b2  b1  vss vss nmos_lvt l=20n nfin=1   $ same
Nb_p6  b2  b1  vdd vdd pmos_lvt l=20n nfin=1   $ same
Nb_n7  b2  b1  vss vss nmos_lvt l=20n nfin=1   $ same
Nb_p7  b2  b1  vdd vdd pmos_lvt l=20n nfin=1   $ same
Nb_n8  b2  b1  vss vss nmos_lvt l=20n nfin=1   $ same
Nb_p8  b2  b1  vdd vdd pmos_lvt l=20n nfin=1   $ same
Nc_n1  b3  b2  vss vss nmos_lvt l=20n nfin=4   $ stage 3: 24 fins as 6 x 4, taper 3
Nc_p1  b3  b2  vdd vdd pmos_lvt l=20n nfin=4   $ same
Nc_n2  b3  b2  vss vss nmos_lvt l=20n nfin=4   $ same
Nc_p2  b3  b2  vdd vdd pmos_lvt l=20n nfin=4   $ same
Nc_n3  b3  b2  vss vss nmos_lvt l=20n nfin=4   $ same
Nc_p3  b3  b2  vdd vdd pmos_lvt l=20n nfin=4   $ same
Nc_n4  b3  b2  vss vss nmos_lvt l=20n nfin=4   $ same
Nc_p4  b3  b2  vdd vdd pmos_lvt l=20n nfin=4   $ same
Nc_n5  b3  b2  vss vss nmos_lvt l=20n nfin=4   $ same
Nc_p5  b3  b2  vdd vdd pmos_lvt l=20n nfin=4   $ same
Nc_n6  b3  b2  vss vss nmos_lvt l=20n nfin=4   $ same
Nc_p6  b3  b2  vdd vdd pmos_lvt l=20n nfin=4   $ same
Nd_n1  out b3  vss vss nmos_lvt l=20n nfin=8   $ stage 4: 64 fins as 8 x 8, taper 2.7, fanout 2.7 into 20 fF
Nd_p1  out b3  vdd vdd pmos_lvt l=20n nfin=8   $ same
Nd_n2  out b3  vss vss nmos_lvt l=20n nfin=8   $ same
Nd_p2  out b3  vdd vdd pmos_lvt l=20n nfin=8   $ same
Nd_n3  out b3  vss vss nmos_lvt l=20n nfin=8   $ same
Nd_p3  out b3  vdd vdd pmos_lvt l=20n nfin=8   $ same
Nd_n4  out b3  vss vss nmos_lvt l=20n nfin=8   $ same
Nd_p4  out b3  vdd vdd pmos_lvt l=20n nfin=8   $ same
Nd_n5  out b3  vss vss nmos_lvt l=20n nfin=8   $ same
Nd_p5  out b3  vdd vdd pmos_lvt l=20n nfin=8   $ same
Nd_n6  out b3  vss vss nmos_lvt l=20n nfin=8   $ same
Nd_p6  out b3  vdd vdd pmos_lvt l=20n nfin=8   $ same
Nd_n7  out b3  vss vss nmos_lvt l=20n nfin=8   $ same
Nd_p7  out b3  vdd vdd pmos_lvt l=20n nfin=8   $ same
Nd_n8  out b3  vss vss nmos_lvt l=20n nfin=8   $ same
Nd_p8  out b3  vdd vdd pmos_lvt l=20n nfin=8   $ same
Cw1 b1  vss {cwire}
Cw2 b2  vss {cwire}
Cw3 b3  vss {cwire}
Cw4 out vss {cwire}
.ends akerin_outbuf
