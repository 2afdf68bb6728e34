# Bias and VCO datasheet: akerin_bias and akerin_vco

First cuts, 2026-12-21. Every figure here is from the schematic (ASAP7 LVT transistors, every net loaded
with cwire = 0.15 fF, ideal R and C with the corner's spread) run through signoff with `benches/dev/bias-vco.toml`;
none is from the model. Runs are named by bench and corner; their logs were kept under build/dev/h1runs/
(not committed).

## Ports

| block | ports (in order) | levels and loads |
|---|---|---|
| akerin_bias | vdd vss en hold vbn vbp iu_cp iu_vco vmid | en, hold: static logic 0..vdd. vbn: NMOS gate bias, ~1.1 uA a fin at l = 40n (tt; 0.7..2.1 over corners, the beta multiplier's spread). vbp: PMOS gate bias, same unit. iu_cp: sources I_u = 0.6 vdd / R_u (4.16 uA at tt) into the pump's NMOS diode. iu_vco: sources I0 = 4 I_u (16.5 uA at tt) into the VCO's diode. vmid: 0.465 vdd, buffered while hold = 1 and en = 1, floating otherwise. |
| akerin_vco | vdd vss en vctrl band2 band1 band0 vbn iu_vco ck | vctrl: gate load only (~6 fins at l = 40n). band2..0: static logic, code 0 lowest band. en = 0 stops the ring (ck high) and cuts its current. ck: rail to rail, drives ~21 fins of gate (prescaler 12, selector 9) plus wire. |

## How they work

**Bias.** A beta multiplier (1x and 4x NMOS at l = 40n over R_b = 25 kOhm, PMOS mirror) gives ~2 uA a branch
and the vbn/vbp biases. Its start-up branch copies the branch current into 1 MOhm to enb: in the
zero-current state that node is low and a PMOS injects ~40 uA into vbn; once running it rises to vdd and
the injector is off (en = 0 pulls it to vdd through the same resistor, with no current). The V/R
reference: an NMOS-pair amplifier forces vk = 0.6 vdd (divider) across R_u = 105 kOhm through a PMOS
whose l = 40n mirrors source iu_cp (4 fins) and iu_vco (16 fins). R_u is the same kind of ideal resistor as
the VCO's R_deg, so V0 = I0 R_deg = 0.6 vdd x 4 x 9.4k/105k = 0.15 V (at 0.7 V) carries no resistor spread.
vmid: divider tap 0.465 vdd into a PMOS-pair amplifier driving a 16-fin PMOS source device against a
class-A NMOS sink of 20 V/R units (80 uA at tt), Miller-compensated (100 fF + 2 kOhm); both cut while
hold = 0. 35 transistors.

**VCO.** I_v = vctrl/R_deg + I0: a rail-to-rail amplifier (NMOS and PMOS pairs, summed outputs) drives
Mvi so that vctrl stands across R_deg = 9.4 kOhm; Mvc copies that current into the NMOS diode (iu_vco
node) where I0 adds. The diode sets five 32-fin NMOS starvers (4x) and, through a 1:1 copy and a PMOS
diode, five 48-fin PMOS starvers (l = 40n). The five inverters are 44/44 fins (l = 20n), five times the
starvers' current so that the starvers set it; their own capacitance (~8 fF a node) is the ring's fixed
load. Band: 2.4, 4.8, 9.6 fF at every node through NMOS switches (on for a 0 bit). ck: r5 through a
2-fin restorer and a 6-fin driver. 68 transistors.

## Figures at tt (schematic)

| figure | value | run |
|---|---|---|
| f_low_ghz (band 0, 0.20 V; row vco_low, at most 3.75) | 1.731 | `vco` tt, 21:08 |
| f_high_ghz (band 7, 0.45 V; row vco_high, at least 5.0) | 8.454 | `vco` tt, 21:08 |
| overlap_pct (row band_overlap, at least 8) | 30.3 .. 46.3 | `vco` tt, 21:08 |
| band 0 / band 7 at vmid | 2.270 / 6.992 GHz | `vco` tt, 21:08 |
| kvco at vmid, band 0 .. 7 | 4.28 .. 11.91 GHz/V | `vco` tt, 21:08 |
| tuning above / below vmid inside 0.20..0.45 V (least over bands) | 20.9% / 22.1% | `vco` tt, 21:08 |
| largest band step at vmid | 23.7% (band 5 to 6) | `vco` tt, 21:08 |
| DR-2 margin (least over bands) | +6.35% | `vco` tt, 21:08 |
| VCO power at the point nearest 5 GHz | 0.224 mW | `vco` tt, 21:08 |
| vmid (hold = 1, unloaded) | 0.3287 V (0.465 vdd + 3.2 mV) | `vco` tt, 21:08 |
| I_u at iu_cp, I0 at iu_vco | 4.157 uA, 16.50 uA | `bias` tt, 21:09 |
| vbn unit | 1.14 uA a fin (l = 40n) | `bias` tt, 21:09 |
| vmid Rout sourcing / sinking 60 uA | 39 / 63 Ohm | `bias` tt, 21:09 |
| bias power: hold / lock / en = 0 | 0.104 mW / 0.049 mW / 5 nW | `bias` tt, 21:09 |
| start-up (supply ramp to I0 in range) | 7.7 ns | `bias` tt, 21:09 |

The tuning curves at tt: doc/plots/vco_tuning.png.

## Corners (bench `vco`, schematic, 2026-12-21 21:08..21:31; ff_cold from the first cut)

| corner | vmid V | f_low GHz | f_high GHz | band 0 / 7 at vmid GHz | least overlap % | least tune up / down % | largest step % | least DR-2 margin % | VCO mW near 5 GHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.3287 | 1.731 | 8.454 | 2.270 / 6.992 | 30.3 | 20.9 / 22.1 | 23.7 | +6.35 | 0.224 |
| ss_hot | 0.3131 | 1.308 | 7.315 | 1.636 / 5.982 | 24.8 | 22.3 / 18.6 | 29.1 | +2.57 | 0.151 |
| ss_cold | 0.3093 | 1.263 | 7.752 | 1.607 / 6.236 | 26.5 | 24.3 / 19.7 | 31.1 | +2.34 | 0.131 |
| ff_hot | 0.3517 | 2.438 | 8.948 | 3.211 / 7.665 | 31.5 | 16.7 / 22.8 | 16.9 | +5.12 | 0.493 |
| ff_cold (first cut) | 0.3454 | 2.382 | 9.465 | 3.245 / 8.030 | 35.7 | 17.9 / 25.0 | 17.8 | +5.72 | 0.345 |

Rows vco_low, vco_high and band_overlap hold at all five. Corner spread at vmid: K = 2.00 for band 0
(1.61..3.25 GHz) and 1.34 for band 7 (5.98..8.03 GHz), including ff_cold from the first cut; the band
plan keeps 13.5% below 3.75 GHz and 19.6% above 5.0 GHz. The DR-7 rule r(1 + 7(r/1.1 - 1)) >= 1.333 K
holds with the measured per-band tuning r = f(0.45)/f(0.20) of 1.4..1.6. The first cut (16-fin Mvi,
4-fin pairs) ran all five corners too and met the same rows; its DR-2 margin was -0.12% at ss_hot.

## Known weaknesses

- Kvco is high: f/(vctrl + V0_eff) with V0_eff ~0.27 V (the ring departs from f proportional to I at the
  top), 12 GHz/V at band 7 and vmid at tt, 14 GHz/V at ff_cold, against the spur budget's 7 GHz/V.
- The V-to-I's loop gain is ~11: Kvco is ~9% under 1/R_deg and compresses outside 0.20..0.45 V.
- Band steps are uneven (binary capacitors): 10% at the bottom, 24..31% at the top; the DR-2 margin is
  thinnest at band 7 at ss_hot.
- vmid carries the buffer's offset: +3 mV at tt, +9.4 mV at ff_hot.
- The vmid sink is class A from the V/R reference: at ss_hot (R x1.2) it has 66 uA, so its Rout sinking
  60 uA is 386 Ohm (limit 500).
- The highest frequency is ~10 GHz (band 7, 0.50 V, ff_cold); the band search visits band 7 at vmid,
  up to 8.0 GHz.
