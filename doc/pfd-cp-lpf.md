# Detector, pump and filter

These three blocks turn the phase difference between ref and fb into charge on the loop filter:
a tri-state phase-frequency detector (`blocks/akerin_pfd.sp`), a current-steering charge pump with a
dump node and a replica loop (`blocks/akerin_cp.sp`), and the passive second-order filter with its
hold gate (`blocks/akerin_lpf.sp`). Every figure below is from the transistor schematic (ASAP7 LVT,
cwire on every net, ideal R and C with the corner's spread) and names its run.

## Ports

| block | ports, in order | levels and loads |
|---|---|---|
| akerin_pfd | vdd vss ref fb en up upb dn dnb | inputs 0..vdd; en = 0 holds up = dn = 0 and upb = dnb = 1; each output drives one steering switch of akerin_cp (6 PMOS fins on up and upb, 4 NMOS fins on dn and dnb) |
| akerin_cp | vdd vss up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl | icp static, Icp = (icp + 1)·I_u, codes 2 to 5 in use; iu_cp takes I_u (4 µA at tt) from akerin_bias into an NMOS diode stack, which also sets the dump amplifier's tails; vbn is the bias block's NMOS unit (about 1 µA a fin at l = 40n), 20 units drawn by the replica amplifier |
| akerin_lpf | vdd vss vctrl vmid hold holdb | hold and holdb complementary 0..vdd; vmid from akerin_bias; vdd only biases the hold gate's PMOS well |

## How it works

**Detector.** Two static resettable edge flops with D = 1. Each has an arm latch, set while its clock
is low and cleared by reset, and an output latch set by the clock's rising edge while armed. Reset is
NAND(en, two inverters after NAND(qu, qd)), the shortest delay that gives the pump's switches full
pulses at zero phase error. No node is dynamic, so hot leakage cannot decay a state over the 1.6 ns
half period. The complement outputs pass an always-on transmission gate in place of the true
outputs' first inverter, so both leave together.

**Pump.** A PMOS source and an NMOS sink are always on, each steered between vctrl and a dump node.
Every current source and its reference is an array of unit instances, so that the per-instance
threshold draw averages: a unit column is 4 devices in series (2 fins NMOS, 3 fins PMOS), the NMOS
reference is 8 in series by 2 in parallel, and the sink and the source have 8 columns each. Column 0
is always on; icp0 adds column 1, icp1 columns 2 and 3, icp2 columns 4 to 7, by the gate of the
column's device at the rail.

The source's gate line vpb is set by a replica loop. A code-3 copy of the source and the sink, both
switches on, meets at a node rx; an amplifier compares rx with vctrl and adds its current to the PMOS
diode of vpb until rx equals vctrl. The source then gives exactly the sink's current at the control
voltage in use, which removes the droop of the source near 0.45 V and of the sink near 0.20 V. Crx
(1 pF) ties rx to vctrl, so a step of vctrl moves rx with it; the loop settles a 50 mV step in about
6 ns.

The dump node is held at vctrl by a follower made of two halves with tied outputs: an NMOS pair for
the top of the control range and a PMOS pair for the bottom. While only up or only dn is on, one half
alone takes the whole idle current, up to 8·I_u at code 7. The tails come from iu_cp, so that they
follow I_u as the code's current does: the NMOS tail is four 3-fin units on iu_cp (17 to 23·I_u), the
PMOS tail five 8-fin units mirrored from a diode that two 2-fin units on iu_cp feed with 8·I_u
(20·I_u). Each is at least twice the code-7 current at every corner, and the units average their
threshold draws. The pairs and the mirror loads are unit instances too.

**Filter.** R = 5 kΩ in series with C1 = 20 pF, and C2 = 0.67 pF on vctrl. The zero sits at 1.6 MHz,
about a fifth of the loop bandwidth, and C1/C2 = 30 puts the pole at 49 MHz.

**Hold gate.** A transmission gate from vctrl to vmid is on while hold = 1, so that vctrl and C1 settle
to vmid before the band search's first count. Both devices conduct at vmid (0.31 to 0.35 V in hold).
Their 16 fins each halve the first cut's resistance, so C1 charges mostly through R1 and vctrl lags vmid
by a small share of C1's error.

The PMOS's well is tied to vdd, not to holdb. In hold, holdb is at 0 V while vmid is at 0.31 to 0.35 V
and vctrl can start anywhere up to vdd after a loss of lock at the rail, so a well on holdb would
forward-bias the device's source and drain junctions into a logic output. On vdd they are never
forward-biased. The kit's cards carry no junction diodes, so no bench can show that current, and
moving the well leaves the hold bench's figures unchanged (0.689 mV from 0 V at tt with the well on
either node).

In lock, hold = 0 and holdb = vdd, so the well sits at the same voltage as before. The PMOS has its
gate at vdd and its source at no more than 0.45 V, and the NMOS has its gate at 0 V and its source at
no less than 0.20 V, so each device sits at least 0.2 V below threshold and leaks under a nanoampere
into vctrl. At ff_hot the worst leakage over 0.20 to 0.45 V is 0.24 nA, at 0.20 V
(`signoff sim benches/dev/hold-leak.toml leak --corner ff_hot`, schematic).

The hold bench starts vctrl and C1 at 0 V, 0.45 V and vdd, and reads |vctrl − vmid| at the first
count, FIRST_COUNT_CYC = 128 reference cycles (409.6 ns) after hold rises. Each row below is a
`signoff sim signoff/akerin.toml hold --corner C` run (schematic). The last column is the number of
reference cycles after which the start from vdd stays within 10 mV.

| corner | from 0 V (mV) | from 0.45 V (mV) | from vdd (mV) | cycles to 10 mV from vdd |
|---|---|---|---|---|
| tt | 0.69 | 0.32 | 0.97 | 48 |
| ss_hot | 2.51 | 1.36 | 3.49 | 75 |
| ss_cold | 2.61 | 1.57 | 4.04 | 83 |
| ff_hot | 0.088 | 0.031 | 0.116 | 29 |
| ff_cold | 0.072 | 0.028 | 0.102 | 29 |

## Lock control range

The loop is held to 0.20–0.45 V of vctrl. Inside it the pump's up and down currents match within
3% at every corner, and the static phase error and the spur below are stated over it.

## Figures

### Pump current against vctrl

`akerin.pumpchar.iv` (bias and pump, up held on and then dn held on, vctrl forced, 10 ns a level),
code 3: `signoff sim benches/dev/pfd-cp-lpf.toml pump_iv --corner C` prints the same table.

| corner | up / dn at 0.20 V (µA) | up / dn at 0.30 V (µA) | up / dn at 0.45 V (µA) |
|---|---|---|---|
| tt | 15.56 / 15.54 | 16.08 / 16.09 | 16.29 / 16.31 |
| ss_hot | 12.34 / 12.06 | 12.91 / 12.88 | 12.89 / 13.14 |
| ss_cold | 12.35 / 12.36 | 12.63 / 12.64 | 12.71 / 12.74 |
| ff_hot | 20.58 / 20.00 | 21.57 / 21.49 | 22.00 / 21.96 |
| ff_cold | 20.56 / 20.54 | 21.08 / 21.08 | 21.38 / 21.40 |

Without the replica loop, with the same bias block, the up current was 7.4% over the down current at
0.20 V and 9.5% under it at 0.45 V at ss_hot.

### Static phase error

Bench `detector`: detector, pump, filter with its hold gate, bias with vmid and the VCO's input,
vctrl held at each level; the zero-charge offset of fb against ref at each level over 30 seeds of
12 mV delvtrand on every transistor of the five blocks (seeds 7100–7129). Code 3 runs at every corner
with three offsets a level. At ss_hot and ff_hot, where the off columns leak most, the same run also
steps to code 2 and code 5, the lowest and highest codes the registers accept: code 2 at 0.20 V and
0.45 V, code 5 at 0.45 V. Each takes one cycle at zero offset after a clock-free code step (8 ns at
ff_hot, 13 and 22 ns at ss_hot, where the replica loop recovers slowest), and its offset is that
cycle's charge over code 3's slope at the same level, scaled by the code's current. Each seed fails if
what is left of a code step's decay could move its offset by more than 0.5 ps.

| corner | code | vctrl (V) | mean (ps) | σ (ps) | \|mean\| + 3σ (ps) |
|---|---|---|---|---|---|
| tt | 3 | 0.20 / 0.326 / 0.45 | +0.69 / +0.90 / +1.60 | 3.67 / 3.37 / 3.49 | 11.69 / 11.01 / 12.08 |
| ss_cold | 3 | 0.20 / 0.309 / 0.45 | +1.32 / +1.39 / +1.90 | 4.62 / 4.53 / 4.95 | 15.19 / 14.97 / 16.74 |
| ff_hot | 3 | 0.20 / 0.342 / 0.45 | −1.42 / +0.28 / +0.93 | 2.87 / 2.51 / 2.63 | 10.04 / 7.81 / 8.80 |
| ff_hot | 2 | 0.20 / 0.45 | −1.73 / +0.79 | 3.15 / 2.74 | 11.17 / 9.01 |
| ff_hot | 5 | 0.45 | +1.26 | 2.34 | 8.29 |
| ss_hot | 3 | 0.20 / 0.309 / 0.45 | −0.18 / +1.08 / +3.08 | 4.34 / 3.82 / 4.31 | 13.21 / 12.54 / 16.02 |
| ss_hot | 2 | 0.20 / 0.45 | −0.57 / +2.79 | 4.62 / 4.88 | 14.44 / 17.42 |
| ss_hot | 5 | 0.45 | +4.32 | 3.62 | 15.18 |

Each row is a `signoff sim signoff/akerin.toml detector --corner C` run (schematic). What is left of a
code step's decay moves an offset by at most 0.10 ps at ff_hot and 0.40 ps at ss_hot. The figures at
every corner from CI are in the README's results.

### Dump node at code 7

`make pump-dump` (schematic, 2.9 minutes) runs benches/dev/pump_dump.py at ss_cold: bias and pump at code 7, up held on and then
dn held on, vctrl forced from 0.20 V to 0.45 V in 50 mV steps, 30 seeds 7300–7329 of 12 mV delvtrand,
each from the nominal cells' power-up. The run fails when |mean| + 3σ of dump − vctrl exceeds 80 mV at
any level; a follower whose tail falls under the idle current lets dump run 0.15 to 0.37 V away.

| side on | dump − vctrl, mean at 0.20 / 0.30 / 0.45 V (mV) | σ (mV) | \|mean\| + 3σ, worst (mV) | largest seed (mV) |
|---|---|---|---|---|
| up alone | −29.0 / −21.4 / −26.9 | 9.7 / 8.8 / 9.8 | 58.0 | 50.2 |
| dn alone | +33.4 / +19.5 / +18.5 | 11.8 / 7.8 / 8.5 | 68.7 | 57.1 |

With the earlier tails (one 56-fin device on vbn a half) the same run gave 314 mV, and 9 of the 30
seeds ran 129 to 367 mV away.

### Reference spur

Bench `pump`: the same path, codes 3 and 7. A forced run finds each level's lock offset, a free run at
that offset gives the ripple of vctrl at fref (C1's node held at the level, as in lock), and a short
run of band 7, the band of the highest gain, loaded by the prescaler and the selector, gives Kvco. The
spur is 20·log10(Kvco·A/(2·fref)), A the ripple's amplitude.

| corner | code | ripple at 0.20 V / vmid / 0.45 V (µV) | Kvco of band 7 (GHz/V) | spur, worst (dBc) |
|---|---|---|---|---|
| tt | 3 | 0.44 / 0.91 / 3.42 | 11.7 / 11.9 / 12.7 | −83.1 |
| tt | 7 | 0.41 / 1.17 / 2.53 | 11.7 / 11.9 / 12.7 | −85.8 |
| ss_cold | 3 | 0.36 / 0.89 / 3.16 | 10.9 / 10.7 / 11.2 | −85.0 |
| ss_cold | 7 | 0.33 / 1.07 / 2.31 | 10.9 / 10.7 / 11.2 | −87.7 |
| ss_hot | 3 | 0.95 / 1.58 / 2.30 | 8.1 / 9.6 / 9.4 | −89.2 |
| ss_hot | 7 | 0.62 / 1.22 / 1.10 | 8.1 / 9.6 / 9.4 | −94.5 |
Each row is a `signoff sim signoff/akerin.toml pump --corner C` run (schematic). Each code's forced and
free runs start from that code's power-up, with the bias settled. At code 7 the lock offset at 0.45 V
is +5.9 ps against +3.3 ps at code 3 (ss_hot): the replica is a code-3 copy, and at twice the current
the output's switches drop more than the replica's.

## Devices

| block | transistors | R | C, cwire included |
|---|---|---|---|
| akerin_pfd | 66 | 0 | 33 |
| akerin_cp | 195 | 0 | 120 |
| akerin_lpf | 2 | 1 | 4 |

## Power

At tt and code 3 the pump draws, by design, about 4 µA (reference) + 4 µA (leg) + 16 µA (replica)
+ 16 µA (source to sink) + 190 µA (the dump amplifier's two tails of about 20·I_u and its 8·I_u
bias) + 40 µA (replica amplifier), about 0.19 mW. It is not measured on its own.

## Not done

- The tables above are from runs at single corners while designing; CI runs both benches at every
  corner.
- The detector's flops are single instances; the pump's arrays carry most of the mismatch.
- The detector bench runs code 5 at 0.45 V only: at 0.20 V its code step needs 15 ns to settle, which
  the hot corners' allowance does not hold.
- The pump's noise with the replica amplifier (its current into vpb) is not in the noise budget yet.
