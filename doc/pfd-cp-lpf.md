# Detector, pump and filter datasheet: akerin_pfd, akerin_cp, akerin_lpf

The phase path of the loop: a tri-state phase-frequency detector (`blocks/akerin_pfd.sp`), a
current-steering charge pump with a replica-held dump node (`blocks/akerin_cp.sp`) and the passive
second-order filter with its hold gate (`blocks/akerin_lpf.sp`). Every figure below is from the
schematic (transistors, ASAP7 LVT, every net loaded with cwire) unless it says otherwise; none is
from the model. First cut: tt only, except where a corner is named.

## Ports

| block | ports (in order) | levels and loads |
|---|---|---|
| akerin_pfd | vdd vss ref fb en up upb dn dnb | inputs 0..vdd; en = 0 holds up = dn = 0, upb = dnb = 1; outputs drive akerin_cp's switch gates (6 PMOS fins on up/upb, 4 NMOS fins on dn/dnb) |
| akerin_cp | vdd vss up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl | icp static 0..vdd, Icp = (icp+1)·I_u; iu_cp takes I_u = 4 µA sourced by akerin_bias into an NMOS diode stack (sits at ~0.38 V at tt); vbn: the bias block's NMOS unit (1 µA a fin at l = 40n), 20 fin-units drawn (~20 µA) |
| akerin_lpf | vss vctrl vmid hold holdb | hold/holdb complementary 0..vdd; vmid from akerin_bias |

## How it works

- **Detector.** Two static resettable edge flops with D = 1, each an AOI21 "arm" latch (set while its
  clock is low, cleared by reset) and an output latch set by the clock edge while armed. Reset =
  NAND(en, two inverters of delay after NAND(qu, qd)). No node is dynamic, so hot leakage can't decay a
  state across the 1.6 ns half period. True output: two inverters; complement: an always-on
  transmission gate and one inverter, so both edges leave together.
- **Pump.** Always-on PMOS source and NMOS sink, each switched between vctrl and a dump node. A
  unity-gain amplifier of two tied 5-transistor halves (an NMOS pair for the top of the range, a PMOS
  pair for the bottom, 16 µA tails) holds the dump node at vctrl, so the switches' common nodes don't
  move at a change-over. Each current source and its mirror reference is an array of unit instances
  (design review DR-6): unit column 4 in series, 2 fins (NMOS) or 3 fins (PMOS); the NMOS reference is
  8 series × 2 parallel; the leg and the PMOS diode are 4 × 4; at code 3 the sink and the source are
  4 × 4 each. The code switches the gate of the rail-side device of columns 1..7 (1, 2 and 4 columns).
- **Filter.** R = 5 kΩ, C1 = 20 pF, C2 = 0.67 pF (ideal, with the corner's spread). Hold gate: an
  8-fin NMOS and an 8-fin PMOS transmission gate vctrl↔vmid. The block has no vdd: the PMOS bulk is on
  holdb. The kit's cards here have no junction section, and with no junction areas the 4th terminal
  draws no current and does not move the threshold (drain current equal to 1e-6 over a 0..0.7 V bulk
  sweep at 125 °C). With junction areas the default diodes appear; on holdb they are reverse-biased
  whenever the gate is off.

## Figures at tt (schematic)

Run: `signoff sim benches/dev/pfd-cp-lpf.toml pfdcp_dev --corner tt`, 21 Dec 20:58 (power-up bench; signoff
empties build/signoff/dev-pfd-cp-lpf.sim.pfdcp_dev/ at every run, so a corner's log lasts until the next run).
Bench stand-ins: iu_cp from an ideal 4 µA source, vbn from a 1-fin l = 40n diode at 1 µA, vmid ideal
0.465·vdd behind 500 Ω, VCO input 0.5 fF; clocks through 3-fin inverters from 20 ps edges.

Pump, code 3, vctrl forced (mean over 1 ns, 2 ns after the first reference edge):

| vctrl | I_up | I_dn | (I_up − I_dn)/mean |
|---|---|---|---|
| 0.20 V | 16.04 µA | 15.39 µA | +4.1% |
| 0.325 V | 15.89 µA | 16.00 µA | −0.7% |
| 0.45 V | 15.36 µA | 16.17 µA | −5.2% |

Detector into pump into filter (net charge into vctrl over the second reference cycle; positive = up;
"fb lags" = ref leads; the filter free from vmid):

| fb lags ref by | −200 ps | −20 | −5 | −2 | 0 | +2 | +5 | +20 | +200 ps |
|---|---|---|---|---|---|---|---|---|---|
| net charge (fC) | −3.186 | −0.323 | −0.093 | −0.050 | −0.019 | +0.019 | +0.069 | +0.298 | +3.124 |
| up width (ps) | 39.1 | 39.1 | 39.6 | 40.0 | 40.6 | 41.8 | 44.6 | 60.1 | 240.7 |
| dn width (ps) | 239.4 | 59.5 | 45.0 | 42.2 | 40.7 | 39.8 | 39.4 | 39.9 | 40.4 |

- Sign right in all four ±20 / ±200 ps cases (±200 ps: 15.6 / 15.9 µA of effective current).
- Linear through ±5 ps, no dead zone: 17.2 µA from −2 to +2 ps, 16.2 µA over ±5 ps, 15.5 µA over ±20 ps.
- Offset at zero phase: −0.019 fC, fb would lock ~1.2 ps late (systematic, before mismatch).
- Minimum pulse (dead-zone margin), both outputs at zero phase error, at vdd/2: up 40.6 ps, dn 40.7 ps.
- Output skew (complement minus true crossing at vdd/2), largest of the four edges over all nine runs:
  0.46 ps (limit 3 ps).
- en = 0, both clocks running: up and dn stay below 0.05 mV, upb and dnb above 0.6998 V.
- Hold gate (vctrl forced 10 mV above vmid, hold = 1): 961 Ω.

Hold gate at the other corners (DC deck of akerin_lpf alone at each corner's vdd, temperature and
spread, 10 mV across; a hand deck, not kept): ss_cold 1454 Ω, ss_hot 1372 Ω, ff_cold 650 Ω
(limit 2 kΩ at ss_cold).

Same bench at the other corners (each corner's vdd, temperature, spread; runs 21:03 to 21:21):

| corner | I_up at 0.20 / 0.325 / 0.45 V (µA) | I_dn (µA) | mismatch (%) | charge at 0 ps (fC) | charge ±20 ps (fC) | min pulse (ps) | max skew (ps) | hold gate (Ω) |
|---|---|---|---|---|---|---|---|---|
| tt | 16.04 / 15.89 / 15.36 | 15.39 / 16.00 / 16.17 | +4.1 / −0.7 / −5.2 | −0.019 | +0.298 / −0.323 | 40.6 | 0.46 | 961 |
| ss_cold | 15.61 / 15.52 / 15.03 | 15.39 / 15.92 / 16.01 | +1.4 / −2.6 / −6.3 | −0.039 | +0.266 / −0.345 | 46.8 | 0.35 | 1459 |
| ff_cold | 16.31 / 16.22 / 15.88 | 15.74 / 16.15 / 16.34 | +3.6 / +0.4 / −2.9 | −0.014 | +0.306 / −0.315 | 31.5 | 0.45 | 651 |
| ss_hot | 15.67 / 15.43 / 13.86 | 14.38 / 15.72 / 15.93 | +8.6 / −1.9 / −13.9 | −0.031 | +0.272 / −0.332 | 54.6 | 0.82 | 1376 |
| ff_hot | 16.51 / 16.29 / 16.00 | 15.21 / 16.00 / 16.25 | +8.2 / +1.8 / −1.5 | +0.005 | +0.320 / −0.293 | 36.6 | 0.89 | 715 |

In every corner the ±20 and ±200 ps responses have the right sign, the response is monotonic through
±5 ps, and en = 0 keeps up and dn below 0.12 mV.

## Devices

| block | transistors | R | C (incl. cwire) |
|---|---|---|---|
| akerin_pfd | 66 | 0 | 33 |
| akerin_cp | 146 (112 in the current arrays) | 0 | 106 |
| akerin_lpf | 2 | 1 | 4 |

## Power

Pump at tt: about 4 (reference) + 16 (leg) + 16 (always-on source to sink) + 36 (amplifier and its
bias) µA, ~50 µW. Detector: switching only, a few µW at 312.5 MHz (not yet measured).

## Not done

- The bench uses stand-ins for akerin_bias and the VCO input (akerin_bias exists now; not wired yet).
- No mismatch run yet (the `detector` bench's static phase error over 30 seeds).
- Codes above 3 carry more than one amplifier half's tail: their large-error gain is not checked.
