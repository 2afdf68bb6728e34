# Detector, pump and filter

The detector, the pump and the filter turn the phase error between ref and fb into the control voltage
vctrl of the ring. The detector (akerin_pfd) is a tri-state phase-frequency detector built from static
latches. The pump (akerin_cp) steers an always-on source and sink between vctrl and a dump node, and a
replica loop keeps its up and down currents equal over the control range. The filter (akerin_lpf) is a
passive second-order network with a hold gate, which parks vctrl at vmid while the band search counts.
You set the pump current for each band through the logic's pump-code registers, and the logic
drives icp, hold and pump_en for you.

Every figure on this page is from the transistor schematic (ASAP7 LVT, cwire on every net, ideal R and
C with the corner's spread) and names its run.

## Ports

| block | port | direction | range | driven by or drives |
|---|---|---|---|---|
| akerin_pfd | vdd, vss | supply | 0.7 V ± 5% | |
| | ref | in | 0..vdd | the 312.5 MHz reference |
| | fb | in | 0..vdd | the swallow counter's fb driver |
| | en | in | 0..vdd | pump_en from the logic (0 holds up = dn = 0 and upb = dnb = 1) |
| | up, upb | out | 0..vdd | the pump's PMOS steering switches, 6 fins each |
| | dn, dnb | out | 0..vdd | the pump's NMOS steering switches, 4 fins each |
| akerin_cp | vdd, vss | supply | 0.7 V ± 5% | |
| | up, upb, dn, dnb | in | 0..vdd | akerin_pfd |
| | icp2, icp1, icp0 | in | static, 0..vdd | the logic, codes 2 to 5 |
| | vbn | in | bias voltage | the bias block's NMOS unit (about 1 µA a fin at l = 40n), 20 units into the replica amplifier |
| | iu_cp | in | current I_u, 4 µA at tt | the bias block's V/R reference, into the pump's NMOS reference |
| | vctrl | out | 0.20 to 0.45 V in lock | the filter and the VCO's input |
| akerin_lpf | vdd | supply | 0.7 V ± 5% | the hold PMOS's well only |
| | vss | supply | | |
| | vctrl | in and out | 0..vdd | the pump, the VCO's input |
| | vmid | in | 0.31 to 0.35 V in hold | the bias block's buffered vmid |
| | hold, holdb | in | complementary, 0..vdd | the logic |

The pump current is Icp = (icp + 1)·I_u, so code 3 gives 16 µA at tt.

## Detector

Each side of the detector is a resettable edge flop with D = 1, built from two static latches. The arm
latch is set while its clock is low and cleared by reset. The output latch is set by the clock's rising
edge while the arm latch is set. No node is dynamic, so hot leakage cannot decay a state over the 1.6 ns
half period of ref. The dn flop, clocked by fb, is a copy of the up flop, clocked by ref.

| node | function |
|---|---|
| au (arm latch) | NOT(rst OR (ref AND aub)) |
| qub (output latch) | NOT(rstb AND ((ref AND au) OR qu)) |
| up, upb | qu through two inverters, and qu through an always-on gate and one inverter |
| rst | NAND(en, NAND(qu, qd) through two inverters) |
| rstb | NOT rst |

The reset delay is the shortest that still gives the pump's switches full pulses at zero phase error.
While en = 0, rst stays high and both flops are held clear.

| devices | size | reason |
|---|---|---|
| arm latch pull-up | 2 fins | in series with the reset PMOS, and the latch must re-arm fast |
| true output, first inverter | 2 fins | the true path then matches the complement path within 1 ps |
| always-on gate | 1 fin each, gates at the rails | stands in for the true path's first inverter, so up and upb switch together |
| output inverters | 3 fins | each drives one steering switch and its wire |
| reset delay | two 1-fin inverters | sets the dead-zone margin |

## Pump

The source and the sink are always on. Each is steered either into vctrl or into the dump node, and
the dump node is held at vctrl by a follower, so that the idle side's node stays near vctrl. Every
current source and its reference is an array of unit instances, so that the threshold draws of the
instances average. A unit column is 4 devices in series (2 fins NMOS, 3 fins PMOS), and the sink and
the source have 8 columns each. A code bit switches a column by the gate of its device at the rail.

| code bit | sink and source columns added |
|---|---|
| always on | 0 |
| icp0 | 1 |
| icp1 | 2 and 3 |
| icp2 | 4 to 7 |

The source's gate line vpb is set by a replica loop. A code-3 copy of the source and the sink, with both
switches on, meets at the node rx. An amplifier compares rx with vctrl and adds its current to the PMOS
diode on vpb until rx equals vctrl. Like the dump follower, it has an NMOS and a PMOS half with tied
outputs, so that it works over 0.20 to 0.45 V. The source then gives exactly the sink's current at the
control voltage in use, which removes the droop of the source near 0.45 V and of the sink near 0.20 V.
When rx is above vctrl the source is too strong, so the amplifier sources current into vpb, the diode's
current falls and vpb rises. Crx ties rx to vctrl, so a step of vctrl moves rx with it, and the loop
settles a 50 mV step in about 6 ns (the pump droop failure note).

The dump follower has two halves with tied outputs. At ss_cold the NMOS half works above about 0.3 V
and the PMOS half below about 0.4 V, so at either end of the range one half alone takes the whole idle
current while only up or only dn is on. That current reaches 8·I_u at code 7. The follower's offset
is shared into vctrl through sp and sn at every change-over, so its pairs and loads are unit instances.

The follower's tails come from iu_cp, so that they follow I_u as the code's current does. A tail on
vbn spreads with the beta multiplier, and one 12 mV draw took such a tail under code 7 at ss_cold (the
dump tail failure note). A 3-fin unit on iu_cp carries 1.4 to 1.6·I_u a fin at 0.1 V and 1.8 to
1.9·I_u at 0.2 V at every corner. With 12 mV on each unit the tails spread by 5 to 7% (NMOS) and about
14% (PMOS, through its mirror), sigma. Each tail is at least twice the code-7 current at every corner.

| devices | size | reason |
|---|---|---|
| NMOS reference | two stacks of 8 in series, 2 fins | together the W/L of one sink column, so a column carries I_u and each stack I_u/2 |
| leg into vpb, PMOS diode | one sink column, one source column | the replica loop corrects their mismatch, and the small diode current lets the amplifier move vpb with a high gain |
| replica source and sink | code 3, full 4 × 4 arrays | a smaller replica would add its own mismatch to the pump's |
| replica switches | 6 fins PMOS, 4 fins NMOS, both on | sized as the up and dn switches |
| Crx | 1 pF from rx to vctrl | the replica loop's dominant pole, tied to vctrl so that rx follows a step of vctrl at once |
| replica amplifier | two halves, pairs of 8 fins, loads of 4 fins | each half's gm is about five times the diode's, so the loop gain stays about 20 where the source nears triode at 0.45 V (the replica's own gain there is about 4) |
| replica NMOS tail | 20 fins at l = 40n on vbn | 20 bias units, about 20 µA |
| replica PMOS tail | 10 fins on vbpl | about 20 µA from the dump follower's bias |
| PMOS steering switches | 6 fins | Vsg is only v(sp), about 0.5 V at vctrl = 0.45 V |
| NMOS steering switches | 4 fins | |
| column switch | the column's device at the rail only | an off stack with floating inner nodes solves to kilovolts at −40 °C, because the kit's model has no voltage limiting |
| sink gate line | 1-fin NMOS pass, 1-fin NMOS to vss | passes the iu_cp bias, DC only |
| source gate line | 1-fin NMOS pass, 1-fin PMOS to vdd | an NMOS passes vpb (about 0.3 V) well |
| dump pairs | 4 units of 10 fins a side | about 1 µA a fin, as units to average the offset |
| dump mirror loads | 3 units of 7 fins a side | as units to average the offset |
| dump NMOS tail | 4 units of 3 fins on iu_cp | 17 to 23·I_u |
| dump PMOS tail | 5 units of 8 fins, mirrored from a diode of 2 units of 8 fins | 20·I_u, from 8·I_u that two 2-fin units on iu_cp feed into the diode (2 µA a fin) |

## Filter

R1 in series with C1 sets the zero, and C2 on vctrl sets the pole above the loop bandwidth.

| element | value | sets |
|---|---|---|
| R1 | 5 kΩ × rspread | with C1, the zero at 1.6 MHz, about a fifth of the loop bandwidth |
| C1 | 20 pF × cspread | the integrator |
| C2 | 0.67 pF × cspread | C1/C2 = 30, the pole at 49 MHz |
| hold gate | 16-fin NMOS and 16-fin PMOS | a low resistance beside R1, so C1 charges mostly through R1 and vctrl lags vmid by a small share of C1's error |

### Hold

While hold = 1, the hold gate ties vctrl to vmid, so that vctrl and C1 settle to vmid before the band
search's first count. Both devices conduct at vmid, 0.31 to 0.35 V in hold.

The hold bench starts vctrl and C1 at 0 V, 0.45 V and vdd, and reads |vctrl − vmid| at the first count,
FIRST_COUNT_CYC = 128 reference cycles (409.6 ns) after hold rises. Each row is a
`signoff sim signoff/akerin.toml hold --corner C` run (schematic). The last column is the number of
reference cycles after which the start from vdd stays within 10 mV.

| corner | from 0 V (mV) | from 0.45 V (mV) | from vdd (mV) | cycles to 10 mV from vdd |
|---|---|---|---|---|
| tt | 0.69 | 0.32 | 0.97 | 48 |
| ss_hot | 2.51 | 1.36 | 3.49 | 75 |
| ss_cold | 2.61 | 1.57 | 4.04 | 83 |
| ff_hot | 0.088 | 0.031 | 0.116 | 29 |
| ff_cold | 0.072 | 0.028 | 0.102 | 29 |

In lock, hold = 0 and holdb = vdd. The PMOS has its gate at vdd and its source at no more than 0.45 V,
and the NMOS has its gate at 0 V and its source at no less than 0.20 V, so each device sits at least
0.2 V below threshold and leaks under a nanoampere into vctrl. At ff_hot the worst leakage over 0.20 to
0.45 V is 0.24 nA, at 0.20 V (`signoff sim dev/hold-leak.toml leak --corner ff_hot`,
schematic).

The PMOS's well is tied to vdd, which is why akerin_lpf has a vdd port. In hold, holdb is at 0 V while
vmid is at 0.31 to 0.35 V and vctrl can start anywhere up to vdd after a loss of lock at the rail. A
well on holdb would then forward-bias the device's source and drain junctions into a logic output, and
on vdd they are never forward-biased. The kit's cards carry no junction diodes, so no bench can show
that current (the hold gate well failure note).

## Results

The loop is held to 0.20 to 0.45 V of vctrl, the lock control range. Inside it the pump's up and down
currents match within 3% at every corner (the first table below), and the static phase error and the
spur are stated over it.

### Pump current against vctrl

Bias and pump at code 3, up held on and then dn held on, vctrl forced, 10 ns a level. Each row is a
`signoff sim dev/pfd-cp-lpf.toml pump_iv --corner C` run (schematic).

| corner | up / dn at 0.20 V (µA) | up / dn at 0.30 V (µA) | up / dn at 0.45 V (µA) |
|---|---|---|---|
| tt | 15.56 / 15.54 | 16.08 / 16.09 | 16.29 / 16.31 |
| ss_hot | 12.34 / 12.06 | 12.91 / 12.88 | 12.89 / 13.14 |
| ss_cold | 12.35 / 12.36 | 12.63 / 12.64 | 12.71 / 12.74 |
| ff_hot | 20.58 / 20.00 | 21.57 / 21.49 | 22.00 / 21.96 |
| ff_cold | 20.56 / 20.54 | 21.08 / 21.08 | 21.38 / 21.40 |

### Static phase error

The detector bench runs the detector, the pump, the filter with its hold gate, the bias with vmid and
the VCO's input, with vctrl held at each level. It reads the zero-charge offset of fb against ref at
each level over 30 seeds of 12 mV delvtrand on every transistor of the five blocks (seeds 7100 to
7129). Every cycle is a run of its own from its own operating point, with pump_en high. Code 3 runs
one cycle at 0 ps and one at 10 ps toward the zero at every level, and the zero is read between them.
At ss_hot and ff_hot, where the off columns leak most, codes 2 and 5 (the lowest and highest the
registers accept) run one cycle at 0 ps at every level, read against code 3's slope at the same level
scaled by the code's current.

Each seed's operating points take their guess from one nominal power-up a corner, and the first
operating point of a level guesses that level's other runs. The operating point holds the detector's
latches and the parked ring and solves everything else at reltol 3e-5, because at 1e-4 it leaves the
replica loop up to 1 µV off, which Crx turns into up to 0.8 aC in the window. The cycle then runs at
reltol 3e-4. At −40 °C Newton does not solve the pump's off columns, so a 300 ns clock-free run
first settles each seed's off columns, ring and held nets, and the cycles hold those at its end. That
run takes gear at trtol 1 and stays at reltol 1e-4: with trap, or with gear loosened to 3e-4, seed
7122 stalled at ss_cold a few ns after the held nodes' release. The cycles take a 50 ps largest step:
at 100 ps seed 7107 stalled at ff_hot at the first clock edge of its cycle at 0.20 V, and against
100 ps every mean, σ and |mean| + 3σ moved by at most 0.36 ps at tt and 0.12 ps at ss_cold, under a
tenth of the margin (1.8 and 1.4 ps).

Against the earlier bench, which stepped the levels and codes inside one transient a seed at the
default tolerances, every mean, σ and |mean| + 3σ moved by at most 0.14 ps at tt and 0.38 ps at
ss_hot. The worst figure moved from 15.8 to 15.64 ps at ss_cold and from 9.9 to 9.99 ps at ff_cold
(the earlier figures from the clean-clone CI run of commit 56efabc). Each change is under a tenth of
its margin to 30 ps. These comparisons ran at a 100 ps step on the VCO before its current was tripled.

Each row is a `signoff sim signoff/akerin.toml detector --corner C` run of this bench at the 50 ps step,
with the VCO at 66 I_u (schematic), the five corners side by side on one machine.

| corner | code | vctrl (V) | mean (ps) | σ (ps) | \|mean\| + 3σ (ps) |
|---|---|---|---|---|---|
| tt | 3 | 0.20 / 0.326 / 0.45 | +0.00 / +1.22 / +2.11 | 3.71 / 3.34 / 3.34 | 11.14 / 11.23 / 12.13 |
| ss_cold | 3 | 0.20 / 0.309 / 0.45 | +0.80 / +1.84 / +2.80 | 4.83 / 4.46 / 4.28 | 15.29 / 15.22 / 15.63 |
| ff_hot | 3 | 0.20 / 0.342 / 0.45 | −1.87 / +0.44 / +1.16 | 2.73 / 2.43 / 2.42 | 10.05 / 7.71 / 8.43 |
| ff_hot | 2 | 0.20 / 0.342 / 0.45 | −2.31 / +0.11 / +1.03 | 2.72 / 2.33 / 2.39 | 10.47 / 7.09 / 8.20 |
| ff_hot | 5 | 0.20 / 0.342 / 0.45 | −1.86 / +0.69 / +1.23 | 2.25 / 2.03 / 1.97 | 8.60 / 6.79 / 7.15 |
| ff_cold | 3 | 0.20 / 0.342 / 0.45 | +0.26 / +0.95 / +1.16 | 3.20 / 2.95 / 2.93 | 9.85 / 9.80 / 9.94 |
| ss_hot | 3 | 0.20 / 0.309 / 0.45 | −0.94 / +1.27 / +3.12 | 4.03 / 3.69 / 3.79 | 13.04 / 12.33 / 14.50 |
| ss_hot | 2 | 0.20 / 0.309 / 0.45 | −1.57 / +0.84 / +3.13 | 4.09 / 3.50 / 4.00 | 13.83 / 11.34 / 15.14 |
| ss_hot | 5 | 0.20 / 0.309 / 0.45 | −0.95 / +1.57 / +3.75 | 3.24 / 3.06 / 2.82 | 10.67 / 10.76 / 12.22 |

A seed fails if the current's drift before its window could move its offset by more than 0.1 ps; the
largest such move in these runs was 0.061 ps (ss_hot). The README's results give the worst figure of
every corner from CI.

### Dump node at code 7

`make pump-dump` runs the pump's dump bench at ss_cold (schematic, 2.9 minutes). It holds bias and
pump at code 7, up on and then dn on, with vctrl forced from 0.20 V to 0.45 V in 50 mV steps, over 30
seeds 7300 to 7329 of 12 mV delvtrand, each from the nominal cells' power-up. The run fails when
|mean| + 3σ of dump − vctrl exceeds 80 mV at any level. A follower whose tail falls under the idle
current lets dump run 0.15 to 0.37 V away.

| side on | dump − vctrl, mean at 0.20 / 0.30 / 0.45 V (mV) | σ (mV) | \|mean\| + 3σ, worst (mV) | largest seed (mV) |
|---|---|---|---|---|
| up alone | −29.0 / −21.4 / −26.9 | 9.7 / 8.8 / 9.8 | 58.0 | 50.2 |
| dn alone | +33.4 / +19.5 / +18.5 | 11.8 / 7.8 / 8.5 | 68.7 | 57.1 |

### Reference spur

The pump bench runs the same path at codes 3 and 7, each code's runs from that code's power-up with
the bias settled. A forced run finds each level's lock offset from a cycle at +10 ps and one at 0 ps.
A free run at that offset gives the ripple of vctrl at fref over one cycle a level, with C1's node held
at the level as in lock. In both runs each level follows 30 ns of clock-free settling after its step,
and the first level's cycle is the third after pump_en. A short run of band 7, the band of the highest
gain, loaded by the prescaler and the selector's ck stage, gives Kvco. The spur is
20·log10(Kvco·A/(2·fref)), where A is the ripple's amplitude.

The VCO run takes a 2 ps maximum step, as the ring table does. Against 1 ps, Kvco read 0.2 to 0.7%
lower at tt and 0.1 to 0.5% lower at ss_hot, which moves a spur by at most 0.06 dB. Band 7's capacitor
plates start 80 mV under their ring node, where the ring's swing leaves them, so the ring runs only
1 ns before the first level. At ss_hot Kvco at 0.20 V then reads within 0.1% of a run with a 5 ns start.
Over the whole bench at tt and at ff_hot, the worst corner, every spur moved by less than a tenth of
its margin to −35 dBc with these settings (the pump bench cost failure note). Ripples under about
1.5 µV follow the lock offsets, whose floor is about 1 aC of charge a cycle, and they move by up to
4 dB between two correct schedules.

Every run reads the cells and the selector's ck stage with their identical parallel units merged into
one instance with m = the units' count, as the ring table does. The bench draws no mismatch, so the
merge is exact, and the pump runs evaluate 349 devices instead of 575 and the VCO run 175 instead of
380. Kvco read the same within 1e-6 at tt and ff_hot. The merge changes the time steps that ngspice
takes, so the ripples move within their floor. At tt and ff_hot the ripples over 2 µV moved by at
most 0.3%, those under 1.5 µV by up to 13% (a spur by up to 1.3 dB), and the worst spur by at most
0.02 dB. At reltol = 1e-5 the merged and the full cells read every ripple over 0.9 µV within 0.06%
(the pump merge failure note). The VCO's power-up takes the ring table's 300 ps step, with the ring
parked. In the bench's VCO run alone (f85a8da, every corner), Kvco then read within 2e-5 and I0
within 1e-5 of a 50 ps power-up.

Each row is a `signoff sim signoff/akerin.toml pump --corner C` run of commit f85a8da (schematic).

| corner | code | ripple at 0.20 V / vmid / 0.45 V (µV) | Kvco of band 7 (GHz/V) | spur, worst (dBc) |
|---|---|---|---|---|
| tt | 3 | 0.56 / 0.95 / 3.45 | 12.2 / 12.0 / 12.9 | −83.0 |
| tt | 7 | 0.25 / 1.22 / 2.53 | 12.2 / 12.0 / 12.9 | −85.7 |
| ss_cold | 3 | 0.38 / 0.93 / 3.21 | 11.0 / 10.7 / 11.5 | −84.6 |
| ss_cold | 7 | 0.40 / 1.07 / 2.37 | 11.0 / 10.7 / 11.5 | −87.2 |
| ss_hot | 3 | 0.87 / 1.59 / 2.36 | 9.1 / 10.1 / 9.8 | −88.7 |
| ss_hot | 7 | 0.65 / 1.22 / 1.03 | 9.1 / 10.1 / 9.8 | −94.1 |
| ff_hot | 3 | 2.11 / 1.20 / 3.35 | 9.6 / 13.1 / 14.3 | −82.3 |
| ff_hot | 7 | 0.99 / 1.21 / 2.90 | 9.6 / 13.1 / 14.3 | −83.5 |
| ff_cold | 3 | 0.87 / 0.86 / 2.56 | 14.3 / 14.0 / 14.6 | −84.5 |
| ff_cold | 7 | 1.10 / 0.95 / 2.62 | 14.3 / 14.0 / 14.6 | −84.3 |

At code 7 the lock offset at 0.45 V is +5.9 ps against +3.3 ps at code 3 (ss_hot). The replica is a
code-3 copy, and at twice the current the output's switches drop more than the replica's.

## Devices and power

| block | transistors | R | C, cwire included |
|---|---|---|---|
| akerin_pfd | 66 | 0 | 33 |
| akerin_cp | 195 | 0 | 120 |
| akerin_lpf | 2 | 1 | 4 |

At tt and code 3 the pump draws, by design, about 0.19 mW. It is not measured on its own.

| branch | current at tt, code 3 |
|---|---|
| NMOS reference | 4 µA |
| leg | 4 µA |
| replica, source to sink | 16 µA |
| pump, source to sink | 16 µA |
| dump follower, two tails of about 20·I_u and the 8·I_u tail bias | 190 µA |
| replica amplifier | 40 µA |

## Limitations

- The tables above are from runs at single corners while designing. CI runs the hold, detector and
  pump benches at every corner.
- The detector's flops are single instances, and the pump's arrays carry most of the mismatch.
- The pump's noise with the replica amplifier (its current into vpb) is not in the noise budget yet.
