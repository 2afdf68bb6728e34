# Bias and VCO datasheet: akerin_bias and akerin_vco

Every figure here is from the schematic (ASAP7 LVT transistors, every net loaded with cwire = 0.15 fF,
ideal R and C with the corner's spread) run through signoff; none is from the model. Runs are named by
bench and corner: the `vco` bench is `signoff sim signoff/akerin.toml vco --corner C`, and the `bias`
bench is `signoff sim benches/dev/bias-vco.toml bias --corner C`.

## Ports

| block | ports (in order) | levels and loads |
|---|---|---|
| akerin_bias | vdd vss en hold vbn vbp iu_cp iu_vco vmid | en, hold: static logic 0..vdd. vbn: NMOS gate bias, about 1.1 uA a fin at l = 40n (tt). vbp: PMOS gate bias, same unit. iu_cp: sources I_u = 0.6 vdd / R_u (4.09 uA at tt) into the pump's NMOS diode. iu_vco: sources I0 = 22 I_u (89.8 uA at tt) into the VCO's diode. vmid: 0.465 vdd, buffered while en = 1 (push-pull while hold = 1, a 4 uA keeper in lock). |
| akerin_vco | vdd vss en vctrl band2 band1 band0 vbn iu_vco ck | vctrl: gate load only (22 fins at l = 40n, about 2 fF). band2..0: static logic, code 0 is the lowest band. en = 0 stops the ring (ck high) and cuts its current. iu_vco: takes I0 = 88 uA from the bias block into the VCO's diode. ck: rail to rail, drives about 21 fins of gate (prescaler 12, selector 9) plus wire. |

## How they work

**Bias.** A beta multiplier (one-fin NMOS units, 2 and 8 of them at l = 40n over R_b = 25 kOhm, and
a PMOS mirror of 2 and 2 units) gives about 2 uA a branch and the vbn and vbp biases. Its start-up
branch copies the branch current into 1 MOhm to enb: in the zero-current state that node is low and a
PMOS injects about 40 uA into vbn, and once the multiplier runs it rises to vdd and the injector is off.

The V/R reference forces vk = 0.6 vdd across R_u = 105 kOhm: amplifier A1 (an NMOS pair of 4 + 4 units,
36 uA of tail) drives the gate gr of the reference device Npr. The mirrors to the pump (Npcp, 4 units,
I_u) and to the VCO (Npvc, 4 units of 22 fins, I0 = 22 I_u) take their gate from gf, which follows gr
through Rf = 20 MOhm with Cf = 1 pF to vdd. That 8 kHz pole keeps the noise of the reference device, of
A1 and of the divider out of the loop's band. Rf is shorted while hold = 1 and for the first 70 ns after
en rises, so gf has settled before the loop closes. Each mirror group has a source resistor that drops
80 mV at tt, which divides the units' threshold mismatch in the current by about 2.5. R_u and the VCO's
R_deg are the same kind of resistor, so V0 = I0 R_deg carries no resistor spread. The divider is
compensated (Cdt across Rd1, Cdb across Rd2 + Rd3), so vk is right the moment en closes it.

vmid comes from the divider tap vm through amplifier A2 (a PMOS pair of 8 + 8 units with degenerated
NMOS loads) driving a 16-fin PMOS source against a class-A sink of 80 uA while hold = 1. In lock the sink
is cut and a 4 uA keeper from vbn remains, so vmid never floats: both devices of the filter's hold gate
stay at least 0.2 V below threshold. 101 transistors.

**VCO.** The control current is I_v = vctrl/R_deg + I0. A rail-to-rail amplifier (NMOS and PMOS
pairs with summed outputs) drives Mvi so that vctrl stands across R_deg = 1.709 kOhm, and Mvc copies
that current into the NMOS diode (the iu_vco node), where I0 = 88 uA from the bias block adds. The ring
runs at f close to c(band)·I_v, so Kvco/f = 1/(vctrl + V0) with V0 = I0·R_deg = 0.15 V, and the same
resistor spread as the pump's R_u cancels in V0. The diode sets five 176-fin NMOS starvers (4x the
diode) and, through a 1:1 copy and a PMOS diode, five 264-fin PMOS starvers, all at l = 40n. The five
inverters are 242/242 fins at l = 20n, five times the starvers' current, so the starvers set it and the
inverters' own capacitance is the ring's fixed load, with 3 fF a node added. The band bank puts 13.2,
26.4 and 52.8 fF at every node through NMOS switches that are on for a 0 bit. ck is taken from r5
through a 2-fin restorer and a 6-fin driver. 123 transistors.

Mvi, Mvc, the three diodes, the ten starvers and the restorer are parallel unit instances, as the bias
block's mirrors are, because mismatch is drawn as one 12 mV threshold shift a device instance: k units
of the same total fins divide a device's share by the square root of k and leave the nominal circuit
as it was.

| devices | units | fins a unit (l) |
|---|---|---|
| Mvi, Mvc | 5 each | 11 (40n) |
| Nd, Nmp | 4 each | 11 (40n) |
| Npd | 6 | 11 (40n) |
| NMOS starvers Ns1..Ns5 | 4 each | 44 (40n) |
| PMOS starvers Nps1..Nps5 | 4 each | 66 (40n) |
| restorer Nr1, Npr1 | 2 each | 1 (20n) |
| ck driver Nr2, Npr2 | 3 each | 2 (20n) |

Every current in the V-to-I, the diodes, the copies and the ring is 5.5 times the first cut's at the
same fins per uA (R_deg divided and the band capacitors multiplied by 5.5). Because f follows I_v, each
noise current in that chain is frequency noise, and its share of the jitter falls by about the square
root of the scale. V0, Kvco/f and the V-to-I's pole are unchanged by construction; the price is about
1.4 mW of supply power at 5 GHz.

## Figures at tt (schematic)

The split into unit instances left the ring table within 0.004% at every point (the largest change is
band 7 at 0.45 V, 8.3637 before and 8.3634 GHz after), well inside the 0.20% that a period drifts within
the table's own windows at tt, so the band plan, the logic's cal limits and the model fits stand. The
figures below are from the run after the split.

| figure at tt | single devices (68 in the VCO) | unit instances (123) |
|---|---|---|
| f_low_ghz / f_high_ghz | 1.6928 / 8.3637 | 1.6928 / 8.3634 |
| band 0 / band 7 at vmid (GHz) | 2.2166 / 6.8936 | 2.2166 / 6.8936 |
| least overlap, least DR-2 margin (%) | 28.894, +5.969 | 28.890, +5.966 |
| devices in the vco bench | 241 | 296 |
| vco bench wall time (shared machine) | 1.33 min | 1.61 min |

Runs: `signoff sim signoff/akerin.toml vco --corner tt` on this design and on the one before the split.
Every bench that holds the ring carries the 55 extra devices.

| figure | value | run |
|---|---|---|
| f_low_ghz (band 0, 0.20 V; row vco_low, at most 3.75) | 1.693 | `vco` tt |
| f_high_ghz (band 7, 0.45 V; row vco_high, at least 5.0) | 8.363 | `vco` tt |
| overlap_pct (row band_overlap, at least 8) | 28.9 .. 45.8 | `vco` tt |
| band 0 / band 7 at vmid | 2.217 / 6.894 GHz | `vco` tt |
| kvco at vmid, band 0 .. 7 | 4.23 .. 11.94 GHz/V | `vco` tt |
| tuning above / below vmid inside 0.20..0.45 V (least over bands) | 21.3% / 22.0% | `vco` tt |
| largest band step at vmid | 23.6% (band 6 to 7) | `vco` tt |
| DR-2 margin (least over bands) | +5.97% (band 7) | `vco` tt |
| VCO power at the table point nearest 5 GHz (band 4, 0.45 V) | 1.696 mW | `vco` tt |
| vmid (hold = 1, loaded by the VCO bench only) | 0.3274 V | `vco` tt |
| I_u at iu_cp, I0 at iu_vco | 4.094 uA, 89.76 uA | `bias` tt (benches/bias.sp) |
| vbn unit | 1.14 uA a fin (l = 40n) | `bias` tt |
| vmid (hold = 1, unloaded) | 0.3273 V (0.465 vdd + 1.8 mV) | `bias` tt |
| vmid Rout sourcing / sinking 60 uA | 33 / 53 Ohm | `bias` tt |
| bias power with I0 = 88 uA: hold / lock | 0.177 mW / 0.118 mW | `bias` tt |
| start-up (supply ramp to I0 at 95%) | 23.4 ns | `bias` tt |

The tuning curves at tt: doc/plots/vco_tuning.png.

## Bias spread, hold settling and leakage

Mismatch is drawn as a threshold shift of 12 mV (sigma) on every transistor instance, 30 fixed seeds,
with `signoff sim benches/dev/bias-mismatch.toml spread --corner tt` (benches/dev/bias_mismatch.py, the
bias block alone, hold = 1, its outputs into NMOS diodes, read 100 to 119 ns after the supply ramp;
the first cut is commit a653878's block, given as the script's argument).

| quantity (tt, 30 seeds, schematic) | first cut (single instances) | unit instances |
|---|---|---|
| I_u at iu_cp, sigma | 28.5% | 7.0% |
| I0 at iu_vco, sigma | 33.1% | 6.8% |
| vmid, sigma | 24 mV | 8.9 mV |
| vmid, mean offset from 0.465 vdd | +4.8 mV | +2.6 mV |

The pump's current Icp is (code + 1) I_u, so the bias contributes 7.0% (sigma) to Icp's spread; the
pump's own arrays add to it.

The `hold` bench powers up the bias block, the filter with its hold gate, the pump (up and dn off,
code 3) and the VCO's input (ring parked), with vctrl and C1 starting at 0 V, at 0.45 V and at vdd. It
prints error_mv = |vctrl - vmid| at the first count, FIRST_COUNT_CYC reference cycles after hold rises,
read from rtl/akerin_pkg.sv (128 cycles, 409.6 ns), for the first two starts, and error_vdd_mv for the
start from vdd. Rows hold_settle and hold_settle_vdd allow 10 mV. The start from vdd is in
doc/pfd-cp-lpf.md's table (4.04 mV at worst, ss_cold).

| corner | error_mv from 0 V | error_mv from 0.45 V | under 10 mV after | under 5 mV after |
|---|---|---|---|---|
| ss_cold | 2.61 | 1.57 | 60 cycles | 95 cycles |
| ss_hot | 2.51 | 1.36 | 58 cycles | 93 cycles |
| tt | 0.69 | 0.32 | 36 cycles | 60 cycles |
| ff_hot | 0.09 | 0.03 | 23 cycles | 39 cycles |
| ff_cold | 0.07 | 0.03 | 21 cycles | 36 cycles |

The last two columns are the later of the two starts, read from the bench's waveforms.
doc/plots/hold_settle.png shows the three starts at ss_cold (written by the bench with AKERIN_PLOT_DIR set:
`AKERIN_PLOT_DIR=$PWD/doc/plots signoff sim signoff/akerin.toml hold --corner ss_cold`).

In lock the hold gate's leakage into vctrl is at most 0.24 nA at ff_hot over vctrl = 0.20 to 0.45 V,
with vmid kept at 0.441 V (`signoff sim benches/dev/hold-leak.toml leak --corner ff_hot`, a DC sweep).
The first cut's blocks (commit a653878) in the same deck let vmid float to 0.534 V and leaked 0.31 nA. Through Rf, the
leakage on gf moves it 0.63 mV from gr at ff_hot.

## Corners (bench `vco`, schematic)

Each row is one run of `signoff sim signoff/akerin.toml vco --corner C` on the 5.5x VCO with I0 = 88 uA
and the ring's unit instances.
The ring table has three levels (0.20 V, vmid, 0.45 V) in every band, and ck is loaded by the prescaler
and the selector.

| corner | vmid V | f_low GHz | f_high GHz | band 0 / 7 at vmid GHz | least overlap % | least tune up / down % | largest step % | least DR-2 margin % | VCO mW near 5 GHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.3274 | 1.693 | 8.363 | 2.217 / 6.894 | 28.9 | 21.3 / 22.0 | 23.6 | +5.97 | 1.696 |
| ss_hot | 0.3112 | 1.287 | 7.169 | 1.599 / 5.826 | 23.0 | 23.1 / 17.8 | 28.2 | +1.14 | 0.799 |
| ss_cold | 0.3090 | 1.232 | 7.534 | 1.568 / 6.035 | 25.1 | 24.8 / 19.6 | 29.9 | +1.47 | 0.687 |
| ff_hot | 0.3491 | 2.411 | 9.031 | 3.157 / 7.702 | 29.7 | 17.3 / 22.4 | 17.7 | +4.87 | 1.591 |
| ff_cold | 0.3444 | 2.322 | 9.474 | 3.165 / 7.997 | 34.8 | 18.5 / 25.1 | 18.8 | +5.53 | 1.330 |

Rows vco_low, vco_high and band_overlap hold at all five corners. The corner spread at vmid is K = 2.02
for band 0 (1.56 to 3.17 GHz) and 1.37 for band 7 (5.83 to 8.00 GHz), and the band plan keeps 15.6% below
3.75 GHz and 16.6% above 5.0 GHz. The DR-7 rule r(1 + 7(r/1.1 - 1)) >= 1.333 K holds with the measured
per-band tuning r = f(0.45)/f(0.20) of 1.55 to 1.62. The power column is the table point nearest 5 GHz,
which is a different band and level at each corner. The largest period drift inside a measurement
window was 0.20 to 0.29%. The table sweeps the bands at each level in turn
(doc/failures/vco-table-step-accuracy.md).

The first cut (R_deg = 9.4 kOhm, I0 = 16 uA, 1/5.5 of every width here) met the same rows at the same
corners, with bands at vmid 0.4% below to 3.3% above these and a least DR-2 margin of +2.34%
(ss_cold). Its VCO drew 0.22 mW near 5 GHz at tt.

## Band margin with mismatch

DR-2 asks that each band tune above and below vmid, inside 0.20..0.45 V, by at least half the larger
step to its neighbours plus one count (1.56%) plus 2%. The tightest band is 7 at ss_hot (+1.14% on the
nominal schematic). `make band-margin-seeded` checks it with mismatch: it runs the `vco` bench at ss_hot
with AKERIN_VCO_SEEDS=30, and after the nominal table it draws, for each of 30 seeds (5000..5029), a
12 mV delvtrand on every transistor of the bias block, the VCO and the prescaler, powers the seed up on
its own (160 ns at a 40 ps maximum step) and measures bands 6 and 7 at 0.20 V, the seed's own vmid and
0.45 V, two runs at a time. It prints each seed's margin and dr2_margin_seeded_pct, the worst, and exits
1 when that is below 0. It took 9.7 minutes on a shared machine; CI does not run it.

| band 7 at ss_hot (schematic) | nominal | 30 seeds: mean +- sigma | worst |
|---|---|---|---|
| DR-2 margin (%) | +1.14 | +1.97 +- 2.63 | -2.15 (seed 5026) |
| tuning above / below vmid (%) | 23.05 / 17.76 | 23.6 +- 2.8 / 18.9 +- 3.0 | 19.81 / 13.78 |
| vmid (V) | 0.3112 | 0.3121 +- 0.0083 | |

The worst margin is -2.15% and 6 of the 30 seeds are below 0, so the band plan's margin does not hold
on every die (doc/failures/vco-band-margin-seeded.md). About half of the spread is the vmid buffer's
offset and the rest the V-to-I's gain against I0.

## Phase noise and jitter (estimate)

ngspice's transient is noiseless, so jitter is estimated by akerin/noise.py, and every figure below is
an estimate from simulated sensitivities and device noise (schematic), with the reference taken as
ideal. The budget measures, at the corner and at the N = 16 lock point:

- the ring's impulse sensitivity at r1, from 20 charge kicks of 1 fC (alternating in sign) in one
  transient of the bias block and the VCO;
- each ring device's noise current into r1, from .noise at 20 bias points of the cycle (the ring's
  nodes held at their values from the same transient), split into thermal and flicker parts;
- each control-chain device's noise at the starvers' gates (iu_vco and pd), from .noise, turned into
  frequency noise by df/dV of those nodes, measured in the same transient by small current steps.

These are then passed through the loop's transfer functions with the pump, the filter resistor and
the divider, and integrated from 10 kHz to 100 MHz for each ratio. The pump's gm/I (10 /V) and the
divider's added jitter (0.1 ps a fb edge) are assumed until their benches give them, and the ring's
and chain's frequency noise is scaled as f^2 from 5 GHz to each ratio's frequency.

The model bench prints jitter_ps and the shares with its fitted loop. In the clean-clone CI run of
2026-12-23 from 06:45 (model, with the schematic's noise sources) the budget gave:

| corner | jitter, worst ratio (ps) | N = 12 .. 16 (ps) |
|---|---|---|
| tt | 4.00 (N = 13) | 3.92 .. 4.00 |
| ss_hot | 4.26 (N = 16) | 4.17 .. 4.26 |
| ss_cold | 3.83 (N = 13) | 3.74 .. 3.83 |
| ff_hot | 3.35 (N = 12) | 3.21 .. 3.35 |
| ff_cold | 2.86 (N = 13) | 2.81 .. 2.86 |

Each corner's sources come from one `noise.measure` run at that corner's N = 16 lock point. The jitter
row (5 ps) holds at every corner in this estimate, and the stretch row (4 ps) misses at tt and ss_hot.

At ss_hot, N = 16, the largest shares are the V-to-I's Mvi and Mvc (1.92 ps), the diode Nd (1.85), the
V-to-I amplifier (1.80), the filter resistor (1.66), the PMOS copy and diode Nmp, Npd (1.34) and the
ring's starvers (1.12). The mirror-gate filter's resistor gives 0.17 ps and the V/R reference 0.01.

## Known weaknesses

- Kvco is high: f/(vctrl + V0_eff) with V0_eff ~0.27 V (the ring departs from f proportional to I at the
  top), 12.0 GHz/V at band 7 and vmid at tt, 13.9 GHz/V at ff_cold, against the spur budget's 7 GHz/V.
- The V-to-I's loop gain is ~11: Kvco is ~9% under 1/R_deg and compresses outside 0.20..0.45 V.
- Band steps are uneven (binary capacitors): 11.5% at the bottom, 23.6..29.9% at the top. The least DR-2
  margin is +1.14% (band 7, ss_hot), against +2.57% there on the first cut, and -2.15% at worst over 30
  mismatch seeds.
- vmid carries the buffer's offset: +1.8 mV at tt (`bias` bench), +7.3 mV at ff_hot (`hold` bench).
- The vmid sink is class A from the V/R reference: at ss_hot (R x1.2) it has 66 uA, so its Rout sinking
  60 uA is 386 Ohm (limit 500).
- The highest frequency the search can meet is band 7 at vmid, up to 8.0 GHz (ff_cold). The table
  stops at 0.45 V (9.47 GHz at ff_cold); the first cut's seven-level table reached about 10 GHz at 0.50 V.
- The scaled VCO draws about 1.7 mW at 5 GHz (tt), 1.4 mW more than the first cut, to lower its control
  chain's noise.
