* akerin_prescaler: TSPC dual-modulus 4/5 prescaler. mc = 1 divides by 5, mc = 0 by 4.
*
* Three true-single-phase-clock flip-flops on the rising edge of ck. Each flop is
*   stage 1  x = G(inputs) while ck is low   (static gate, clocked PMOS in its pull-up)
*   stage 2  y = not x, precharged high while ck is low, evaluated on the rising edge
*   stage 3  q = not y while ck is high, held (dynamic) while ck is low
* so a flop's output is the sampled value of its inverting stage-1 gate G. The state (q1 q2 q3):
*   q1+ = nor(q2, q3)     FF1: G = nand(q2b, q3b), output q1b
*   q2+ = q1              FF2: G = inv(q1b),       output q2
*   q3+ = q2 and mc       FF3: G = nand(q2, mc),   output q3b
* mc = 0: 000 100 110 010 (4 states); mc = 1: 000 100 110 011 001 (5 states). Every start state
* falls into the cycle within two edges. The static inverter q2 -> q2b closes the FF2 -> FF1 loop
* (two inverting flops around a loop that needs one inversion), the only static gate in a
* one-period path. Only the mc sample on the edge that ends the second q2 = 1 state decides
* (it appends state 001 or not); that is the edge on which q2 falls and p rises, so mc, which
* the swallow counter moves on p's rising edge, has the whole next prescaler cycle (>= 4 ck
* periods less its clock-to-mc delay) to settle, and is masked by q2 = 0 while it moves.
* p = not q2 through two more inverters, so the swallow counter's clock load stays off the loop.
* p is high for 2 ck periods of 4 or 5 and rises once per prescaler cycle.
*
* Sizes: nfin = 2 for logic, 3 where a node must move in a fraction of the 67 ps half period at
* 7.5 GHz; stage-3 pull-downs are 2 fins so that the dip a held-high output takes while y
* discharges stays small (stage 2 discharges y with 3 fins).
* Clock load on ck: 27 fins of gate (9 per flop: 2 + 2 + 3 + 2) and the wire.

.subckt akerin_prescaler vdd vss ck mc p

* ---- FF1: q1b = nand(q2b, q3b) sampled
Np11a m11 q2b vdd vdd pmos_lvt l=20n nfin=2  $ stage-1 pull-up, parallel pair of the nand
Np11b m11 q3b vdd vdd pmos_lvt l=20n nfin=2  $ stage-1 pull-up, parallel pair of the nand
Np11c x1 ck m11 vdd pmos_lvt l=20n nfin=2    $ clocked pull-up: x1 rises only while ck is low
Nn11a x1 q2b n11 vss nmos_lvt l=20n nfin=2   $ series pull-down of the nand, 2 fins each
Nn11b n11 q3b vss vss nmos_lvt l=20n nfin=2  $ series pull-down of the nand
Np12 y1 ck vdd vdd pmos_lvt l=20n nfin=2     $ precharge y1 while ck is low
Nn12a y1 x1 n12 vss nmos_lvt l=20n nfin=3    $ evaluate: 3 fins so y1 falls fast and the dip on q1b is short
Nn12b n12 ck vss vss nmos_lvt l=20n nfin=3   $ clocked foot of the evaluate stack
Np13 q1b y1 vdd vdd pmos_lvt l=20n nfin=2    $ output pull-up
Nn13a q1b y1 n13 vss nmos_lvt l=20n nfin=2   $ output pull-down, kept at 2 fins (dip, see header)
Nn13b n13 ck vss vss nmos_lvt l=20n nfin=2   $ clocked foot: output holds while ck is low

* ---- FF2: q2 = inv(q1b) sampled = q1 delayed one period
Np21a m21 q1b vdd vdd pmos_lvt l=20n nfin=2  $ stage-1 data pull-up
Np21b x2 ck m21 vdd pmos_lvt l=20n nfin=2    $ clocked pull-up
Nn21 x2 q1b vss vss nmos_lvt l=20n nfin=2    $ stage-1 data pull-down
Np22 y2 ck vdd vdd pmos_lvt l=20n nfin=2     $ precharge
Nn22a y2 x2 n22 vss nmos_lvt l=20n nfin=3    $ evaluate, 3 fins (dip on q2, which p is made from)
Nn22b n22 ck vss vss nmos_lvt l=20n nfin=3   $ clocked foot
Np23 q2 y2 vdd vdd pmos_lvt l=20n nfin=3     $ output pull-up, 3 fins: q2 drives FF3, the loop inverter and p's chain
Nn23a q2 y2 n23 vss nmos_lvt l=20n nfin=2    $ output pull-down, 2 fins (dip)
Nn23b n23 ck vss vss nmos_lvt l=20n nfin=2   $ clocked foot

* ---- FF3: q3b = nand(q2, mc) sampled
Np31a m31 q2 vdd vdd pmos_lvt l=20n nfin=2   $ stage-1 pull-up, parallel pair
Np31b m31 mc vdd vdd pmos_lvt l=20n nfin=2   $ stage-1 pull-up, parallel pair
Np31c x3 ck m31 vdd pmos_lvt l=20n nfin=2    $ clocked pull-up
Nn31a x3 q2 n31 vss nmos_lvt l=20n nfin=2    $ series pull-down, q2 at the output side (it moves last)
Nn31b n31 mc vss vss nmos_lvt l=20n nfin=2   $ series pull-down, mc (slow, from the swallow counter)
Np32 y3 ck vdd vdd pmos_lvt l=20n nfin=2     $ precharge
Nn32a y3 x3 n32 vss nmos_lvt l=20n nfin=3    $ evaluate
Nn32b n32 ck vss vss nmos_lvt l=20n nfin=3   $ clocked foot
Np33 q3b y3 vdd vdd pmos_lvt l=20n nfin=2    $ output pull-up
Nn33a q3b y3 n33 vss nmos_lvt l=20n nfin=2   $ output pull-down
Nn33b n33 ck vss vss nmos_lvt l=20n nfin=2   $ clocked foot

* ---- loop inverter q2 -> q2b (feeds FF1's nand, and p's chain)
Np41 q2b q2 vdd vdd pmos_lvt l=20n nfin=2    $ drives 4 fins of FF1 and the 1-fin chain input
Nn41 q2b q2 vss vss nmos_lvt l=20n nfin=2    $ balanced with the PMOS (similar drive per fin)

* ---- p = not q2: two inverters after q2b, into the swallow counter's clock (27 fins)
Np51 pb q2b vdd vdd pmos_lvt l=20n nfin=1    $ minimum: light load on the loop node q2b
Nn51 pb q2b vss vss nmos_lvt l=20n nfin=1    $ minimum
Np52 p pb vdd vdd pmos_lvt l=20n nfin=3      $ fan-out 9 into 27 clock fins: p runs at ck/4, a slow edge is fine
Nn52 p pb vss vss nmos_lvt l=20n nfin=3      $ balanced with the PMOS

* ---- wire load on every net
Cw1 ck vss {cwire}
Cw2 mc vss {cwire}
Cw3 p vss {cwire}
Cw4 m11 vss {cwire}
Cw5 x1 vss {cwire}
Cw6 n11 vss {cwire}
Cw7 y1 vss {cwire}
Cw8 n12 vss {cwire}
Cw9 q1b vss {cwire}
Cw10 n13 vss {cwire}
Cw11 m21 vss {cwire}
Cw12 x2 vss {cwire}
Cw13 y2 vss {cwire}
Cw14 n22 vss {cwire}
Cw15 q2 vss {cwire}
Cw16 n23 vss {cwire}
Cw17 m31 vss {cwire}
Cw18 x3 vss {cwire}
Cw19 n31 vss {cwire}
Cw20 y3 vss {cwire}
Cw21 n32 vss {cwire}
Cw22 q3b vss {cwire}
Cw23 n33 vss {cwire}
Cw24 q2b vss {cwire}
Cw25 pb vss {cwire}

.ends akerin_prescaler
