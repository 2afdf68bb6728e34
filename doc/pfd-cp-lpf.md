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
| akerin_cp | vdd vss up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl | icp static, Icp = (icp + 1)·I_u; iu_cp takes I_u (4 µA at tt) from akerin_bias into an NMOS diode stack; vbn is the bias block's NMOS unit (about 1 µA a fin at l = 40n), 90 units drawn |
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
the top of the control range and a PMOS pair for the bottom. Each half's tail is 56 units of vbn
(about 56 µA at tt), so that one half alone takes the whole code-7 idle current (32 µA at tt) while only
up or only dn is on. The pairs and the mirror loads are unit instances.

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
| ss_hot | 11.92 / 11.72 | 12.51 / 12.44 | 12.51 / 12.69 |
| ss_cold | 12.36 / 12.35 | 12.63 / 12.64 | 12.72 / 12.75 |
| ff_hot | 20.52 / 20.00 | 21.57 / 21.49 | 22.00 / 21.96 |
| ff_cold | 20.57 / 20.54 | 21.08 / 21.09 | 21.38 / 21.40 |

Without the replica loop, with the same bias block, the up current was 7.4% over the down current at
0.20 V and 9.5% under it at 0.45 V at ss_hot.

### Static phase error

Bench `detector`: detector, pump, filter with its hold gate, bias with vmid and the VCO's input,
vctrl held at each level; the zero-charge offset of fb against ref at each level over 30 seeds of
12 mV delvtrand on every transistor of the five blocks (seeds 7100–7129), code 3.

| corner | mean at 0.20 V / vmid / 0.45 V (ps) | σ (ps) | \|mean\| + 3σ, worst (ps) |
|---|---|---|---|
| tt | +1.02 / +0.97 / +1.72 | 4.28 / 3.47 / 3.57 | 13.86 |
| ss_hot | +1.50 / +1.19 / +3.38 | 4.97 / 3.88 / 4.20 | 16.43 |
| ff_hot | −1.22 / +0.35 / +1.07 | 2.92 / 2.56 / 2.64 | 9.99 |
| ss_cold | +1.42 / +1.54 / +1.95 | 4.96 / 4.63 / 5.08 | 17.18 |

Each row is a `signoff sim signoff/akerin.toml detector --corner C` run (schematic). The ss_cold row
is from the bench as it stands, which releases hold at 200 ns and starts its clocks at 210 ns, because
one seed's bias was still starting at 60 ns at ss_cold. The other rows were made when the clocks
started at 60 ns; seed 7100 gives the same figures both ways. The figures at every corner from the
bench as it stands are in the README's results.


### Reference spur

Bench `pump`: the same path, codes 3 and 7. A forced run finds each level's lock offset, a free run at
that offset gives the ripple of vctrl at fref (C1's node held at the level, as in lock), and a short
run of band 7, the band of the highest gain, loaded by the prescaler and the selector, gives Kvco. The
spur is 20·log10(Kvco·A/(2·fref)), A the ripple's amplitude.

| corner | code | ripple at 0.20 V / vmid / 0.45 V (µV) | Kvco of band 7 (GHz/V) | spur, worst (dBc) |
|---|---|---|---|---|
| tt | 3 | 0.27 / 0.91 / 3.35 | 11.7 / 11.7 / 12.6 | −83.4 |
| tt | 7 | 0.20 / 1.05 / 2.46 | 11.7 / 11.7 / 12.6 | −86.1 |
| ss_hot | 3 | 0.89 / 1.55 / 2.23 | 8.3 / 9.6 / 9.3 | −89.6 |
| ss_hot | 7 | 1.47 / 1.13 / 0.90 | 8.3 / 9.6 / 9.3 | −94.2 |

At code 7 the lock offset at 0.45 V is +6.0 ps against +3.2 ps at code 3 (ss_hot): the replica is a
code-3 copy, and at twice the current the output's switches drop more than the replica's.

## Devices

| block | transistors | R | C, cwire included |
|---|---|---|---|
| akerin_pfd | 66 | 0 | 33 |
| akerin_cp | 186 | 0 | 120 |
| akerin_lpf | 2 | 1 | 4 |

## Power

At tt and code 3 the pump draws, by design, about 4 µA (reference) + 4 µA (leg) + 16 µA (replica)
+ 16 µA (source to sink) + 126 µA (dump amplifier and its bias) + 40 µA (replica amplifier), about
0.14 mW. It is not measured on its own.

## Not done

- The tables above are from runs at single corners while designing; CI runs both benches at every
  corner.
- The detector's flops are single instances; the pump's arrays carry most of the mismatch.
- The pump's noise with the replica amplifier (its current into vpb) is not in the noise budget yet.
