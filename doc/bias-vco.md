# Bias and VCO

akerin_bias gives you every bias of the PLL from the supply and one enable: the unit gate biases vbn
and vbp for the other blocks' amplifiers, the pump's unit current I_u, the VCO's fixed current I0 and
the hold voltage vmid. akerin_vco turns the loop's control voltage into the output clock ck. Its
V-to-I converter sets a control current I_v = vctrl/R_deg + I0, and a five-stage current-starved ring
runs at a frequency close to c(band)·I_v, with eight bands picked by a three-bit switched capacitor.

Because I_u = 0.6 vdd/R_u and I0 = 66 I_u come from the same kind of resistor as R_deg, the VCO's
gain Kvco/f = 1/(vctrl + V0), with V0 = I0·R_deg = 0.15 V, carries no resistor spread, and the loop's
bandwidth follows from the pump code alone.

Every figure on this page is from the schematic (ASAP7 LVT transistors, every net loaded with
cwire = 0.15 fF, ideal R and C with the corner's spread) unless it says model. Each names its run.

## Ports

| block | port | direction | range | driver or load |
|---|---|---|---|---|
| akerin_bias | vdd, vss | supply | 0.665 to 0.735 V | |
| | en | in | static logic, 0 or vdd | the logic; en = 0 turns every output off |
| | hold | in | static logic, 0 or vdd | the logic; hold = 1 during the band search |
| | vbn | out | about 1.1 uA a fin at l = 40n (tt) | NMOS tail gates of the pump, the detector and the VCO |
| | vbp | out | same unit as vbn | PMOS tail gates |
| | iu_cp | out | I_u = 0.6 vdd/R_u, 4.09 uA at tt | the pump's NMOS diode |
| | iu_vco | out | I0 = 66 I_u, 269 uA at tt | the VCO's NMOS diode |
| | vmid | out | 0.465 vdd | the filter's hold gate; push-pull while hold = 1, a 4 uA keeper in lock |
| akerin_vco | vdd, vss | supply | 0.665 to 0.735 V | |
| | en | in | static logic | en = 0 stops the ring with ck low (the selstop bench, every corner) and cuts its current |
| | vctrl | in | 0.20 to 0.45 V in lock | the filter; gate load only, 66 fins at l = 40n (about 6 fF) |
| | band2, band1, band0 | in | static logic | the logic; code 0 is the lowest band |
| | vbn | in | | from akerin_bias |
| | iu_vco | in | | I0 from akerin_bias into the VCO's diode |
| | ck | out | rail to rail | about 21 fins of gate (prescaler 12, selector 9) plus wire |

## Normal operation

You start both blocks by raising en with hold high. The bias block's start-up branch lifts the beta
multiplier out of its zero-current state, the V/R reference settles, and I0 reaches 95% of its value
about 23 ns after the supply ramp (tt). vmid is driven push-pull for as long as hold is high, so the
filter's hold gate can pull vctrl to it before the band search counts. When the logic lowers hold for
lock, the buffer's 80 uA sink is cut and a 4 uA keeper remains, so vmid never floats under the hold
gate.

The band code moves the ring in steps of 11.5% at the bottom to 23.6% at the top (tt), and vctrl
tunes it by about 20% either side of vmid within the lock range. The band search places the ring with
vctrl held at vmid, and the loop then closes from there.

## Bias block

A beta multiplier of one-fin units (8 and 2 NMOS over R_b = 25 kOhm, 2 and 2 PMOS, all at l = 40n)
gives about 2 uA a branch. Its start-up device Nsm copies the branch current into 1 MOhm to enb. In the
zero-current state that node is low and Nst injects about 40 uA into vbn, and once the multiplier runs
it rises to vdd and the injector is off. Note that vbn is every tail of the PLL, so a low vbn starves
them all.

The V/R reference forces vk = 0.6 vdd across R_u = 105 kOhm with amplifier A1, which drives the gate gr
of the reference device Npr. The mirrors to the pump (Npcp) and to the VCO (Npvc) take their gate from
gf, which follows gr through Rf = 20 MOhm with Cf = 1 pF to vdd. That 8 kHz pole keeps the noise of
Npr, A1 and the divider out of the loop's band. Rf's own noise reaches the loop as 1/(Rf·Cf²), which is
why Cf is large. Rf is bypassed while hold = 1 and for about 140 ns after en rises (den lags en
through 4 MOhm and 50 fF and is squared by two inverters), so that a start with hold low settles too.
The slowest of 30 mismatch seeds needs 62 ns at tt.

The divider is compensated (Cdt·Rd1 = Cdb·(Rd2 + Rd3) = 0.4 us), so vk is right the moment en closes
Nxdv, and the resistors' noise at vk rolls off above 400 kHz, a decade under the slowest loop.

vmid comes from the divider tap vm through amplifier A2, a PMOS pair with a degenerated NMOS mirror
load, which drives a 16-fin PMOS source against a class-A sink of 80 uA while hold = 1. The sink is a
20x mirror of a 4 uA unit taken from gr, so its noise does not reach the loop.

| devices | units | fins a unit (l) | reason |
|---|---|---|---|
| beta multiplier Nbn2 / Nbn1, Nbp1 / Nbp2 | 8 / 2, 2 / 2 | 1 (40n) | 12 mV on one device is a third of the 47 mV across R_b |
| A1 pair Nia1, Nia2 | 4 each | 1 (20n) | common mode 0.40 to 0.44 V |
| A1 load Npa1, Npa2 | 4 each | 1 (40n) | l = 40n for gain |
| A1 tail Nta | 1 | 36 (40n) | about 40 uA, so that A1 slews Cf within the start |
| Ccr | | 0.5 pF | A1's dominant pole, no overshoot at the start |
| reference Npr, pump mirror Npcp | 4 each | 1 (40n) | 1 uA a unit |
| I0 mirror Npvc | 4 | 66 (40n) | I0 = 66 I_u = 269 uA |
| source resistors Rspr, Rscp, Rsbf (20 kOhm), Rsvc (303 Ohm) | | | 80 mV at tt, which divides the units' threshold mismatch and noise in the current by 2.5 |
| gate bypasses Nbyp/Nbypn, Nbyh/Nbyhn | 1 each | 4 (20n) | transmission gates, so their release puts almost no charge on gf |
| A2 pair Nib1, Nib2 | 16 each | 1 (20n) | input range down to 0.31 V at 0.665 V |
| A2 load Nbm1, Nbm2 over Rsm1, Rsm2 (25 kOhm) | 8 each | 1 (40n) | 50 mV at 2 uA, so the loads' mismatch counts 2.2x less |
| vmid source Npo | 1 | 16 (20n) | at least 0.3 mA at full gate drive |
| vmid sink Nsk, keeper Nkp | 4, 1 | 10, 4 (40n) | 80 uA in hold, 4 uA in lock |

The source resistors' drop scales with vdd, so Npvc keeps 0.14 V of Vsd with the VCO's diode at 0.45 V
and vdd at 0.665 V. The block has 125 transistors.

## VCO

A rail-to-rail amplifier (an NMOS and a PMOS pair with summed outputs on g, each with a degenerated
mirror load) drives the pass device Mvi so that vctrl stands across R_deg = 569.7 Ohm. Mvc copies that
current into the NMOS diode Nd on the iu_vco node, where I0 joins it. The diode sets the five NMOS
starvers, and through the 1:1 copy Nmp and the PMOS diode Npd, the five PMOS starvers. The inverters
are five times stronger than the starvers, so the starvers set the current and the inverters' own
capacitance is the ring's fixed load, with 10.3 fF a node added. The band bank puts 39.6, 79.2 and
158.4 fF at every node through NMOS switches that are on for a 0 bit. ck is taken from r5 through a
restorer and a driver.

Every current of the V-to-I, the amplifier, the diodes, the copies and the ring is 16.5 times that of
the first cut (R_deg = 9.4 kOhm, I0 = 16 uA, 1/16.5 of every width here) at the same fins per uA, with
R_deg divided and the band capacitors multiplied by 16.5: 5.5 times for the control chain's noise,
then 3 times more for the jitter's stretch row. V0, Kvco/f and the V-to-I's pole are unchanged by
construction, while each device's noise relative to its current falls by the square root of the
factor. The fixed load grew from 3 to 10.3 fF rather than 9 fF, because the wire on each ring node
does not scale. The price is about 4.8 mW at 5 GHz (tt).

| devices | units | fins a unit (l) | reason |
|---|---|---|---|
| tails Ntn, Nptp | 1 each | 132 (40n) | 132 uA, 66 uA a side |
| NMOS pair Nna, Nnb | 11 each | 3 (40n) | 2 uA a fin keeps tn low, so g reaches 0.2 V at 0.5 V in |
| PMOS pair Nppa, Nppb | 11 each | 3 (40n) | 2 uA a fin keeps tp high, so g reaches 0.45 V at 0.15 V in |
| NMOS-pair load Npma, Npmb over Rsla, Rslb (900 Ohm) | 1 each | 66 (40n) | 60 mV at 66 uA lowers the loads' share of the offset and noise |
| PMOS-pair load Nma, Nmb over Rsna, Rsnb (900 Ohm) | 11 each | 6 (40n) | as the NMOS-pair load |
| Cc | | 660 fF | dominant pole, tau about 0.25 ns |
| Mvi, Mvc | 5 each | 33 (40n) | 42 to 144 uA a unit keeps g inside 0.2 to 0.45 V |
| Nd, Nmp | 4 each | 33 (40n) | I_v = 0.54 to 1.4 mA, 4 to 10 uA a fin, Vgs about 0.4 V |
| Npd | 6 | 33 (40n) | a PMOS fin at l = 40n gives 0.65 of an NMOS fin |
| NMOS starvers Ns1..Ns5 | 4 each | 132 (40n) | 4x the diode; l = 40n for flicker and mirror accuracy |
| PMOS starvers Nps1..Nps5 | 4 each | 198 (40n) | 4x the PMOS diode |
| inverters Npi1..5, Ni1..5 | 1 each | 726 (20n) | five times the starvers' current |
| fixed load Cfx1..5 | | 10.3 fF | holds band 7 where the first cut had it |
| band switches N11..N54 | 1 each | 33, 66, 132 (20n) | in proportion to 39.6, 79.2, 158.4 fF, so every switch's R·C is about 4 ps |
| restorer Nr1, Npr1 | 2 each | 1 (20n) | small extra load on r5 |
| ck driver Nr2, Npr2 | 3 each | 2 (20n) | about 10 ps edges into 21 fins plus wire |

Mismatch is drawn as one 12 mV threshold shift a device instance, so k units of the same total fins
divide a device's share by the square root of k and leave the nominal circuit as it was. The block has
183 transistors.

## Figures at tt

| figure | value | run |
|---|---|---|
| f_low_ghz (band 0 at 0.20 V, row vco_low at most 3.75) | 1.673 GHz | vco, tt |
| f_high_ghz (band 7 at 0.45 V, row vco_high at least 5.0) | 8.387 GHz | vco, tt |
| overlap_pct (row band_overlap at least 8) | 30.3 to 47.6% | vco, tt |
| band 0 / band 7 at vmid | 2.213 / 6.892 GHz | vco, tt |
| kvco at vmid, band 0 to 7 | 4.32 to 12.25 GHz/V | vco, tt |
| least tuning above / below vmid inside 0.20 to 0.45 V | 21.7% / 22.7% | vco, tt |
| largest band step at vmid | 23.8% (band 6 to 7) | vco, tt |
| least DR-2 margin | +6.24% (band 7) | vco, tt |
| VCO power at the table point nearest 5 GHz (band 4, 0.45 V) | 5.088 mW | vco, tt |
| vmid with hold = 1, loaded by the VCO bench | 0.3282 V | vco, tt |
| I_u at iu_cp, I0 at iu_vco | 4.094 uA, 269.3 uA | bias, tt |
| V0 = I0·R_deg | 0.153 V | bias, tt |
| vbn unit | 1.14 uA a fin (l = 40n) | bias, tt |
| vmid with hold = 1, unloaded | 0.3281 V (0.465 vdd + 2.6 mV) | bias, tt |
| vmid Rout sourcing / sinking 60 uA | 32 / 55 Ohm | bias, tt |
| bias power with I0 = 269 uA, hold / lock | 0.303 / 0.244 mW | bias, tt |
| start-up, supply ramp to I0 at 95% | 23.4 ns | bias, tt |

The vco bench is `signoff sim signoff/akerin.toml vco --corner C` and the bias bench is
`signoff sim dev/bias-vco.toml bias --corner C`, both on the schematic. The vco rows are from the
bench's run at tt of the VCO at 66 I_u, and the bias rows from the bias bench's run at tt with the
VCO's diode at 132 fins. The tuning curves at tt are below (`make vco-tt`, schematic).

![akerin_vco tuning at tt](plots/vco_tuning.png)

## Corners

Each row is one run of the vco bench at its corner, on the VCO at 66 I_u (schematic). The ring table has
three levels (0.20 V, vmid, 0.45 V) in every band, and ck is loaded by the prescaler and the selector.

| corner | vmid V | f_low GHz | f_high GHz | band 0 / 7 at vmid GHz | least overlap % | least tune up / down % | largest step % | least DR-2 margin % | VCO mW near 5 GHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.3282 | 1.673 | 8.387 | 2.213 / 6.892 | 30.3 | 21.7 / 22.7 | 23.8 | +6.24 | 5.088 |
| ss_hot | 0.3127 | 1.260 | 7.197 | 1.597 / 5.824 | 25.9 | 23.6 / 19.4 | 27.8 | +2.55 | 2.338 |
| ss_cold | 0.3095 | 1.223 | 7.524 | 1.563 / 6.016 | 25.7 | 25.1 / 19.9 | 29.7 | +1.64 | 2.042 |
| ff_hot | 0.3514 | 2.361 | 9.078 | 3.162 / 7.739 | 32.4 | 17.3 / 24.0 | 17.9 | +4.81 | 4.657 |
| ff_cold | 0.3451 | 2.304 | 9.501 | 3.161 / 8.015 | 35.5 | 18.5 / 25.6 | 19.1 | +5.44 | 3.942 |

Rows vco_low, vco_high and band_overlap hold at all five corners, and every band's DR-2 margin is
positive. DR-2 asks that each band tune above and below vmid, inside 0.20 to 0.45 V, by at least half
the larger step to its neighbours plus one count (1.56%) plus 2%. The corner spread at vmid is K = 2.02
for band 0 (1.56 to 3.16 GHz) and 1.38 for band 7 (5.82 to 8.02 GHz), and the measured per-band tuning
r = f(0.45)/f(0.20) of 1.53 to 1.70 holds the band plan's rule r(1 + 7(r/1.1 - 1)) >= 1.333 K. The
power column is the table point nearest 5 GHz, which is a different band and level at each corner.
The largest period drift inside a measurement window was 0.18 to 0.30%.

## Ring table

The vco bench measures the ring through akerin.vcochar, and the model, loop and logic benches run the
same table for their fits, so its cost counts four times at every corner. It takes two runs:

1. A power-up ramps the supply over 2 ns with the ring parked (en = 0) and hold = 1, runs to 120 ns at a
   300 ps maximum step, and must end with I0 between 132 and 528 uA and with I0 and vmid flat over its
   last 30 ns.
2. The table run starts from an operating point that holds the power-up's nodes, releases the ring at
   t = 0 and, at a 2 ps maximum step, steps vctrl through 0.20 V, vmid and 0.45 V with the bands swept
   to and fro at each level. After each band switch it waits 0.5 ns and after each vctrl step 2 ns.
   Each window holds 3.1 periods of the band's lower bound, which is 5% under the slowest case (ff_cold
   with R and C at x1.2), and a window whose first and last periods differ by more than 0.5% fails it.

Both runs read the cells with each group of identical transistors in parallel (one cell, the same
nodes, model and parameters) merged into one instance with m = the group's count. m scales every
current and charge of the instance, so the table is the same, while each step evaluates 175 instances
in place of 380 (bias 43, VCO 68, prescaler 37, selector ck stage 26, pump diode 1). A seeded netlist
keeps every unit apart, because each unit's delvtrand differs.

| run at tt (schematic) | steps before / after | instances before / after | time before | time after |
|---|---|---|---|---|
| power-up | 2462 / 510 | 380 / 175 | 8.0 s | 0.9 s |
| table | 25688 / 25688 | 380 / 175 | 114.2 s | 62.0 s |

| vco bench, one run at a time | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| before, commit f69151b (load 3 to 8) | 123.4 s | 135.1 s | 127.6 s | 123.0 s | 124.5 s |
| after, commit 3052d66 (load 6 to 7) | 63.9 s | 56.2 s | 58.2 s | 56.1 s | 59.1 s |

Every table entry of the runs after the change is within 1.1e-6 of the run before at the same corner
(the largest at ff_cold), and every figure of the bench is within 1.4e-5, its last printed digit. The
power-up's step went from 50 to 300 ps. Run alone at the five corners and the six crossings, the
power-up at 300 ps ended with I0 within 1e-5, vmid within 0.1 uV and every node outside the parked
prescaler within 32 uV of the 50 ps run, and every figure of the bench moved by less than 0.001 of a
tenth of its margin at every corner, ss_cold's least DR-2 margin (+1.69%) being the tightest. The vco bench at ff_cold with R and C at x1.2 reproduces the slowest table of the window test
to its last digit, in 54 s.

## Hold settling and leakage

The hold bench powers up the bias block, the filter with its hold gate, the pump (up and dn off, code
3) and the VCO's input with the ring parked, with vctrl and C1 starting at 0 V, at 0.45 V and at vdd.
It prints error_mv = |vctrl - vmid| at the first count, 128 reference cycles (409.6 ns) after hold
rises, and rows hold_settle and hold_settle_vdd allow 10 mV. Each row is one run of
`signoff sim signoff/akerin.toml hold --corner C` (schematic). At ff_hot and ff_cold signoff reports
the rows as not measured, because a figure under 1% of its limit looks to it like a unit error.

| corner | error_mv from 0 V | error_mv from 0.45 V | error_vdd_mv | run |
|---|---|---|---|---|
| ss_cold | 2.62 | 1.58 | 4.04 | hold, ss_cold |
| ss_hot | 2.53 | 1.36 | 3.52 | hold, ss_hot |
| tt | 0.69 | 0.32 | 0.97 | hold, tt |
| ff_hot | 0.09 | 0.03 | 0.12 | hold, ff_hot |
| ff_cold | 0.07 | 0.03 | 0.10 | hold, ff_cold |

The plot shows the three starts at ss_cold. It was made before the vmid buffer's pair was doubled
(`AKERIN_PLOT_DIR=$PWD/doc/plots signoff sim signoff/akerin.toml hold --corner ss_cold`, schematic),
and the figures at ss_cold moved by 0.01 mV since.

![hold settling at ss_cold](plots/hold_settle.png)

In lock the hold gate's leakage into vctrl is at most 0.27 nA at ff_hot over vctrl = 0.20 to 0.45 V,
with the keeper holding vmid at 0.463 V (`signoff sim dev/hold-leak.toml leak --corner ff_hot`,
a DC sweep, schematic). Note that vmid is not regulated in lock at ff_hot, because Npo's subthreshold
current at the highest gb that A2 gives exceeds the 4 uA keeper. Through Rf, the leakage on gf moves
it 0.62 mV from gr at ff_hot.

## Mismatch

Mismatch is drawn as a threshold shift of 12 mV (sigma) on every transistor instance, with fixed
seeds. The bias block's spread comes from `signoff sim dev/bias-mismatch.toml spread --corner C`
(30 seeds from 7000, the bias block alone with hold = 1 and its outputs into NMOS diodes, read 100 to
119 ns after the supply ramp, schematic).

| quantity at ss_hot, 30 seeds | vmid buffer pair and loads 8 + 8, 4 + 4 units | 16 + 16, 8 + 8 units |
|---|---|---|
| I_u at iu_cp, sigma | 6.7% | 6.7% |
| I0 at iu_vco, sigma | 5.74% | 5.74% |
| vmid, sigma | 8.95 mV | 5.78 mV |
| vmid, mean offset from 0.465 vdd | +2.8 mV | +5.8 mV |

The pump's current Icp is (code + 1) I_u, so the bias adds 6.7% (sigma) to Icp's spread, and the
pump's own arrays add to it.

`make band-margin-seeded` checks the tightest band with mismatch. It runs the vco bench at ss_hot with
AKERIN_VCO_SEEDS=30, and after the nominal table it draws, for each of 30 seeds (5000 to 5029), a 12 mV
delvtrand on every transistor of the bias block, the VCO and the prescaler. Each seed powers up on its
own and measures bands 6 and 7 at 0.20 V, its own vmid and 0.45 V, two runs at a time. The target
prints each seed's margin and dr2_margin_seeded_pct, the worst, and exits 1 when that is below 0 or
when a seed's table fails. CI does not run it.

| band 7 at ss_hot (schematic) | nominal | 30 seeds, mean +- sigma | worst |
|---|---|---|---|
| DR-2 margin | +2.67% | +3.30 +- 1.39% | +0.96% (seed 5017) |
| tuning above / below vmid | 23.54 / 19.37% | 23.4 +- 2.9 / 20.0 +- 1.8% | |
| vmid | 0.3127 V | 0.3144 V +- 5.7 mV | |

No seed is below 0, so the band plan's margin holds at ss_hot on all 30 seeded dies. It took 13.0
minutes on a shared machine. The table is from commit fe02e4e, on the VCO before its current was tripled to
I0 = 66 I_u, and the target has not been run since.

## Phase noise and jitter (estimate)

ngspice's transient is noiseless, so jitter is estimated by the noise budget from simulated
sensitivities and device noise (schematic), with the reference taken as ideal. At the corner's N = 16
lock point, the budget measures the ring's impulse sensitivity at r1 from 20 charge kicks of 3 fC in one
transient and each ring device's noise current from .noise at 20 bias points of the cycle. The ring's
own devices are scaled as f² from there to the other ratios. At every ratio's own lock point it
measures each control-chain device's noise at the starvers' gates (iu_vco and pd), turned into
frequency noise by df/dV of those nodes from current steps into them. The pump's noise current into
vctrl comes from its own .noise runs at the N = 16 lock point, with up and dn both on and both off, and
the on part is taken through the reset pulse's duty and its harmonics. The divider's added jitter on an
fb edge comes from .noise at the nodes of its path from the ck edge to fb, at the last fb edges of the
divider's run at N = 16. These sources pass through the loop's transfer functions and are integrated
from 10 kHz to 100 MHz for each ratio (akerin/noise.py).

The model bench prints jitter_ps and each source's share at every ratio with its fitted loop, so every
figure below is from the model, with the schematic's noise sources. Jitter at the worst ratio, from the
model bench at each corner in the clean-clone CI run of 2026-12-24 from 08:35 (commit 7d3ee15):

| corner | jitter, worst ratio (ps, model) |
|---|---|
| tt | 2.62 |
| ss_hot | 3.39 |
| ss_cold | 2.95 |
| ff_hot | 2.36 |
| ff_cold | 2.02 |

The jitter row (5 ps) and the stretch row (4 ps) hold at every corner in this estimate.

The plot of the shares was made by `make phase-noise` (the model bench at ss_hot on commit 2384551,
model). In that run the worst ratio is N = 14 at 3.39 ps, and its largest shares are the filter
resistor (1.77 ps), the pump (1.52), the V-to-I's Mvi and Mvc (1.20), the diode Nd (1.19), the V-to-I
amplifier (0.96), the PMOS copy and diode Nmp, Npd (0.81), the VCO control's other devices (0.61) and
R_deg (0.60). The other eleven sources together give 0.95 ps.

![phase noise by source at ss_hot](plots/phase_noise.png)

## Known weaknesses

- Kvco is high, because the ring departs from f proportional to I at the top: 12.2 GHz/V at band 7 and
  vmid at tt and 14.1 GHz/V at ff_cold.
- Band steps are uneven (binary capacitors), 11.5% at the bottom and 23.6 to 29.8% at the top.
- At vdd = 0.665 V, vmid (0.309 V) sits below the lock range's centre (0.325 V), so the tuning below
  vmid is the side that sets band 7's margin at ss_hot and ss_cold.
- vmid carries the buffer's offset, +2.6 mV at tt on the nominal schematic and 5.8 mV (sigma) at ss_hot.
- The vmid sink is class A from the V/R reference. At ss_hot (R x1.2) it has 66 uA, so its Rout sinking
  60 uA is 454 Ohm against the 500 Ohm it must meet (bias bench, ss_hot), and the same run gave 346 Ohm
  with the 8 + 8 pair. The 16 + 16 pair runs at half the current a fin, which lowers tb and with it the
  highest level of gb. Doubling A2's tail with Rsm halved and Cm doubled gave 366 Ohm on the same run,
  but it has not had the vco, seeded, hold and loop runs that a change to the buffer needs.
- The highest frequency the search can meet is band 7 at vmid, up to 8.0 GHz (ff_cold). The table stops
  at 0.45 V (9.50 GHz at ff_cold).
- The VCO draws about 5.1 mW at 5 GHz (tt), 4.8 mW more than the first cut, to lower its control
  chain's noise.
