* Akerin output clock buffer
.subckt akerin_outbuf vdd vss in out

* NMOS and PMOS fins are equal in every stage, because an even chain cancels their imbalance
* between stage pairs. Each stage is split into parallel units so that the mismatch drawn per
* instance averages down.

* stage 1, 2 x 1 fin
Na_n1  b1  in  vss vss nmos_lvt l=20n nfin=1
Na_p1  b1  in  vdd vdd pmos_lvt l=20n nfin=1
Na_n2  b1  in  vss vss nmos_lvt l=20n nfin=1
Na_p2  b1  in  vdd vdd pmos_lvt l=20n nfin=1

* stage 2, 8 x 1 fin
Nb_n1  b2  b1  vss vss nmos_lvt l=20n nfin=1
Nb_p1  b2  b1  vdd vdd pmos_lvt l=20n nfin=1
Nb_n2  b2  b1  vss vss nmos_lvt l=20n nfin=1
Nb_p2  b2  b1  vdd vdd pmos_lvt l=20n nfin=1
Nb_n3  b2  b1  vss vss nmos_lvt l=20n nfin=1
Nb_p3  b2  b1  vdd vdd pmos_lvt l=20n nfin=1
Nb_n4  b2  b1  vss vss nmos_lvt l=20n nfin=1
Nb_p4  b2  b1  vdd vdd pmos_lvt l=20n nfin=1
Nb_n5  b2  b1  vss vss nmos_lvt l=20n nfin=1
Nb_p5  b2  b1  vdd vdd pmos_lvt l=20n nfin=1
Nb_n6  b2  b1  vss vss nmos_lvt l=20n nfin=1
Nb_p6  b2  b1  vdd vdd pmos_lvt l=20n nfin=1
Nb_n7  b2  b1  vss vss nmos_lvt l=20n nfin=1
Nb_p7  b2  b1  vdd vdd pmos_lvt l=20n nfin=1
Nb_n8  b2  b1  vss vss nmos_lvt l=20n nfin=1
Nb_p8  b2  b1  vdd vdd pmos_lvt l=20n nfin=1

* stage 3, 6 x 4 fins
Nc_n1  b3  b2  vss vss nmos_lvt l=20n nfin=4
Nc_p1  b3  b2  vdd vdd pmos_lvt l=20n nfin=4
Nc_n2  b3  b2  vss vss nmos_lvt l=20n nfin=4
Nc_p2  b3  b2  vdd vdd pmos_lvt l=20n nfin=4
Nc_n3  b3  b2  vss vss nmos_lvt l=20n nfin=4
Nc_p3  b3  b2  vdd vdd pmos_lvt l=20n nfin=4
Nc_n4  b3  b2  vss vss nmos_lvt l=20n nfin=4
Nc_p4  b3  b2  vdd vdd pmos_lvt l=20n nfin=4
Nc_n5  b3  b2  vss vss nmos_lvt l=20n nfin=4
Nc_p5  b3  b2  vdd vdd pmos_lvt l=20n nfin=4
Nc_n6  b3  b2  vss vss nmos_lvt l=20n nfin=4
Nc_p6  b3  b2  vdd vdd pmos_lvt l=20n nfin=4

* stage 4, 8 x 8 fins into the pin
Nd_n1  out b3  vss vss nmos_lvt l=20n nfin=8
Nd_p1  out b3  vdd vdd pmos_lvt l=20n nfin=8
Nd_n2  out b3  vss vss nmos_lvt l=20n nfin=8
Nd_p2  out b3  vdd vdd pmos_lvt l=20n nfin=8
Nd_n3  out b3  vss vss nmos_lvt l=20n nfin=8
Nd_p3  out b3  vdd vdd pmos_lvt l=20n nfin=8
Nd_n4  out b3  vss vss nmos_lvt l=20n nfin=8
Nd_p4  out b3  vdd vdd pmos_lvt l=20n nfin=8
Nd_n5  out b3  vss vss nmos_lvt l=20n nfin=8
Nd_p5  out b3  vdd vdd pmos_lvt l=20n nfin=8
Nd_n6  out b3  vss vss nmos_lvt l=20n nfin=8
Nd_p6  out b3  vdd vdd pmos_lvt l=20n nfin=8
Nd_n7  out b3  vss vss nmos_lvt l=20n nfin=8
Nd_p7  out b3  vdd vdd pmos_lvt l=20n nfin=8
Nd_n8  out b3  vss vss nmos_lvt l=20n nfin=8
Nd_p8  out b3  vdd vdd pmos_lvt l=20n nfin=8

* wire load
Cw1 b1  vss {cwire}
Cw2 b2  vss {cwire}
Cw3 b3  vss {cwire}
Cw4 out vss {cwire}
.ends akerin_outbuf
