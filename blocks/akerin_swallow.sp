* akerin_swallow: pulse-swallow program and swallow counter for the 4/5 prescaler, N = 4M + S.
*
* One mod-M state counter (a, b) counts prescaler cycles on the rising edge of p; M = 3 when
* m4 = 0, M = 4 when m4 = 1. A third flop registers mc on the same edge, high in S of the M
* cycles; the prescaler adds one ck period to each cycle that follows an mc = 1 cycle, so any M
* adjacent cycles hold 4M + S ck periods. fb is b buffered: it rises once per M cycles.
*   a+  = not b and (not a or m4) and rst_n   M = 3: 00 10 01;  M = 4: 00 10 11 01 (a b)
*   b+  = a
*   mc+ = s1 s0 + s1 not b + s0 not a not b   (high in S of the M states: S = 0..3 at M = 3)
* At M = 4 only S = 0 is a product ratio (N = 16); S = 1, 2, 3 there give 17, 18, 20.
* Reset is synchronous: rst_n = 0 clears a on the next p edge and b on the one after (fb low,
* no fb edges while held); p runs whenever the ring does. mc in reset is s1 or s0 (harmless).
* From any power-up state the counter enters its cycle within two p edges.
*
* Flops are TSPC, as in the prescaler: stage 1 = the inverting gate G with a clocked PMOS in its
* pull-up, stage 2 precharged y, stage 3 the clocked output. Outputs: ab = not a, b, mcb = not mc.
* The static inverter b -> bb closes the a/b loop (one inversion is needed around it) and feeds
* fb's driver; mc is mcb through an inverter that drives the prescaler's FF3 input.
* p is at most 7.5 GHz / 4 = 1.9 GHz: 2-fin devices throughout; stacks of 3 take 3 fins.
* Clock load on p: 27 fins of gate (9 per flop: 2 + 2 + 3 + 2) and the wire.

.subckt akerin_swallow vdd vss p m4 s1 s0 rst_n mc fb

* ---- FA: ab = not( bb and (ab or m4) and rst_n ) sampled
Npa1a ma1 bb vdd vdd pmos_lvt l=20n nfin=2      $ pull-up branch bb (parallel)
Npa1b ma2 ab vdd vdd pmos_lvt l=20n nfin=2      $ pull-up branch ab series m4
Npa1c ma1 m4 ma2 vdd pmos_lvt l=20n nfin=2      $ series with ab
Npa1d ma1 rst_n vdd vdd pmos_lvt l=20n nfin=2   $ pull-up branch rst_n (parallel)
Npa1e xa p ma1 vdd pmos_lvt l=20n nfin=2        $ clocked pull-up
Nna1a xa bb na1 vss nmos_lvt l=20n nfin=3       $ series stack of 3: 3 fins
Nna1b na1 ab na2 vss nmos_lvt l=20n nfin=3      $ (ab or m4) pair
Nna1c na1 m4 na2 vss nmos_lvt l=20n nfin=3      $ (ab or m4) pair
Nna1d na2 rst_n vss vss nmos_lvt l=20n nfin=3   $ reset at the foot (static input)
Npa2 ya p vdd vdd pmos_lvt l=20n nfin=2         $ precharge
Nna2a ya xa na3 vss nmos_lvt l=20n nfin=3       $ evaluate, 3 fins: short dip on the output
Nna2b na3 p vss vss nmos_lvt l=20n nfin=3       $ clocked foot
Npa3 ab ya vdd vdd pmos_lvt l=20n nfin=2        $ output pull-up
Nna3a ab ya na4 vss nmos_lvt l=20n nfin=2       $ output pull-down
Nna3b na4 p vss vss nmos_lvt l=20n nfin=2       $ clocked foot

* ---- FB: b = not ab sampled (= a delayed one p cycle)
Npb1a mb1 ab vdd vdd pmos_lvt l=20n nfin=2      $ data pull-up
Npb1b xb p mb1 vdd pmos_lvt l=20n nfin=2        $ clocked pull-up
Nnb1 xb ab vss vss nmos_lvt l=20n nfin=2        $ data pull-down
Npb2 yb p vdd vdd pmos_lvt l=20n nfin=2         $ precharge
Nnb2a yb xb nb2 vss nmos_lvt l=20n nfin=3       $ evaluate, 3 fins: b feeds fb, keep its dip short
Nnb2b nb2 p vss vss nmos_lvt l=20n nfin=3       $ clocked foot
Npb3 b yb vdd vdd pmos_lvt l=20n nfin=2         $ output pull-up
Nnb3a b yb nb3 vss nmos_lvt l=20n nfin=2        $ output pull-down
Nnb3b nb3 p vss vss nmos_lvt l=20n nfin=2       $ clocked foot

* ---- loop inverter b -> bb
Npb4 bb b vdd vdd pmos_lvt l=20n nfin=2         $ drives FA, FM and fb's driver (~10 fins)
Nnb4 bb b vss vss nmos_lvt l=20n nfin=2         $ balanced

* ---- FM: mcb = not( s1 (s0 or bb) or s0 ab bb ) sampled
Npm1a mm1 s1 vdd vdd pmos_lvt l=20n nfin=2      $ pull-up group 1: s1 parallel (s0 series bb)
Npm1b mm2 s0 vdd vdd pmos_lvt l=20n nfin=2      $ s0 series bb
Npm1c mm1 bb mm2 vdd pmos_lvt l=20n nfin=2      $ s0 series bb
Npm1d mm3 s0 mm1 vdd pmos_lvt l=20n nfin=2      $ group 2 (series with group 1): s0, ab, bb parallel
Npm1e mm3 ab mm1 vdd pmos_lvt l=20n nfin=2      $ group 2
Npm1f mm3 bb mm1 vdd pmos_lvt l=20n nfin=2      $ group 2
Npm1g xm p mm3 vdd pmos_lvt l=20n nfin=2        $ clocked pull-up
Nnm1a xm s1 nm1 vss nmos_lvt l=20n nfin=2       $ s1 series (s0 or bb)
Nnm1b nm1 s0 vss vss nmos_lvt l=20n nfin=2      $ (s0 or bb) pair
Nnm1c nm1 bb vss vss nmos_lvt l=20n nfin=2      $ (s0 or bb) pair
Nnm1d xm s0 nm2 vss nmos_lvt l=20n nfin=3       $ s0 series ab series bb: stack of 3, 3 fins
Nnm1e nm2 ab nm3 vss nmos_lvt l=20n nfin=3      $ stack of 3
Nnm1f nm3 bb vss vss nmos_lvt l=20n nfin=3      $ stack of 3
Npm2 ym p vdd vdd pmos_lvt l=20n nfin=2         $ precharge
Nnm2a ym xm nm4 vss nmos_lvt l=20n nfin=3       $ evaluate
Nnm2b nm4 p vss vss nmos_lvt l=20n nfin=3       $ clocked foot
Npm3 mcb ym vdd vdd pmos_lvt l=20n nfin=2       $ output pull-up
Nnm3a mcb ym nm5 vss nmos_lvt l=20n nfin=2      $ output pull-down
Nnm3b nm5 p vss vss nmos_lvt l=20n nfin=2       $ clocked foot

* ---- mc driver: into the prescaler's FF3 nand (4 fins) and the wire
Npm4 mc mcb vdd vdd pmos_lvt l=20n nfin=2       $ 2 fins: mc has >= 3 ck periods to settle
Nnm4 mc mcb vss vss nmos_lvt l=20n nfin=2       $ balanced

* ---- fb driver: a few inverter gates at the detector
Npf fb bb vdd vdd pmos_lvt l=20n nfin=4         $ 4 fins: clean edge into a few inverter loads
Nnf fb bb vss vss nmos_lvt l=20n nfin=4         $ balanced

* ---- wire load on every net
Cw1 p vss {cwire}
Cw2 m4 vss {cwire}
Cw3 s1 vss {cwire}
Cw4 s0 vss {cwire}
Cw5 rst_n vss {cwire}
Cw6 mc vss {cwire}
Cw7 fb vss {cwire}
Cw8 ma1 vss {cwire}
Cw9 ma2 vss {cwire}
Cw10 xa vss {cwire}
Cw11 na1 vss {cwire}
Cw12 na2 vss {cwire}
Cw13 ya vss {cwire}
Cw14 na3 vss {cwire}
Cw15 ab vss {cwire}
Cw16 na4 vss {cwire}
Cw17 mb1 vss {cwire}
Cw18 xb vss {cwire}
Cw19 yb vss {cwire}
Cw20 nb2 vss {cwire}
Cw21 b vss {cwire}
Cw22 nb3 vss {cwire}
Cw23 bb vss {cwire}
Cw24 mm1 vss {cwire}
Cw25 mm2 vss {cwire}
Cw26 mm3 vss {cwire}
Cw27 xm vss {cwire}
Cw28 nm1 vss {cwire}
Cw29 nm2 vss {cwire}
Cw30 nm3 vss {cwire}
Cw31 ym vss {cwire}
Cw32 nm4 vss {cwire}
Cw33 mcb vss {cwire}
Cw34 nm5 vss {cwire}

.ends akerin_swallow
