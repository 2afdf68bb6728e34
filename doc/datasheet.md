# Akerin datasheet

Akerin gives you a 3.75 to 5.0 GHz transmit clock from a 312.5 MHz reference, for a 5 GHz serial-link PHY
on ASAP7 low-threshold FinFETs. It is an integer-N charge-pump PLL with N = 12 to 16, at 0.7 V ± 5% from
−40 to 125 °C. After reset it places its ring oscillator's band by a calibrated search, closes the loop,
and hands its output over from the reference to the ring once it has locked, with no register write
needed at N = 16. It is a pre-layout design on predictive models: every analog block is a hand-written
transistor schematic simulated with an estimated 0.15 fF on every net and ideal R and C with ±20%
spread. The block pages are [bias and VCO](bias-vco.md), [detector, pump and filter](pfd-cp-lpf.md),
[divider](divider.md), [selector and output buffer](selector-outbuf.md) and [logic](logic.md). The
model is described in [model/README.md](../model/README.md) and the bring-up driver in
[sw/README.md](../sw/README.md).

## Specification

Figures are from the clean-clone `.ci/run` of 2026-12-23 from 06:45 unless a row names another run.
"Schematic" is transistors, "model" the behavioural loop fitted at each corner to its bench's own block
runs. Minimum and maximum are over the five corners (tt; ss at 0.665 V, −40 and 125 °C; ff at 0.735 V,
−40 and 125 °C; R and C at ×1.2 with ss and ×0.8 with ff).

| parameter | min | typ (tt) | max | unit | limit | bench, source |
|---|---|---|---|---|---|---|
| output frequency, N = 12..16 | 3.75 | | 5.0 | GHz | | |
| lowest ring frequency (band 0, 0.20 V) | 1.23 | 1.69 | 2.41 | GHz | ≤ 3.75 | `vco`, schematic |
| highest ring frequency (band 7, 0.45 V) | 7.17 | 8.36 | 9.47 | GHz | ≥ 5.0 | `vco`, schematic |
| overlap of adjacent bands | 23.0 | | | % | ≥ 8 | `vco`, schematic |
| lock time from reset release, search included | 2.27 | 2.58 | 2.69 | µs | ≤ 3 | `model`, model |
| loop bandwidth, every ratio, R and C ×0.8 and ×1.2 | 6.71 | 7.36–8.30 | 8.30 | MHz | 4 to 16 | `model`, model |
| phase margin, same points | 60.5 | 61.4 | | ° | ≥ 50 | `model`, model |
| random jitter, 10 kHz to 100 MHz (estimate) | 2.81 | 4.00 | 4.26 | ps rms | ≤ 5 (stretch 4) | `model` with the noise budget, estimate |
| control voltage at lock | 0.272 | | 0.380 | V | 0.20 to 0.45 | `model`, model |
| vctrl − vmid at the search's first count | | 0.69 | 2.61 | mV | ≤ 10 | `hold`, schematic |
| the same, from vctrl at vdd | | 0.97 | 4.04 | mV | ≤ 10 | `hold`, schematic |
| reference spur | | −83.1 | −82.6 | dBc | ≤ −35 | `pump`, schematic |
| static phase error, \|mean\| + 3σ, 30 seeds, pump codes 2 to 5 | | 12.1 | 17.4 | ps | ≤ 30 | `detector`, schematic |
| shortest output pulse at a handover | 98.9 | | | ps | ≥ 80 | `selector`, schematic |
| shortest output pulse, ring stopped | 99.1 | | | ps | ≥ 80 | `selstop`, schematic |
| output duty from the ring, 30 seeds, 3.75 and 5.0 GHz | 46.3 | | 53.4 | % | 48 to 52 (stretch) | `buffer`, schematic |
| phase error after a 102 ps step, last 10 cycles | | 10.3 | 15.2 | ps | ≤ 30 | `loop`, schematic |
| supply power at 5 GHz into 20 fF (logic not included) | | 1.57 | | mW | ≤ 13 | `loop`, schematic |
| model against transistors, phase-step response | | 2.2 | 6.9 | % | ≤ 20 | `loop`, model and schematic |

The duty row misses its stretch limit at every corner, because the ring's own mismatch gives about 1.3%
σ of duty (doc/failures/buffer-ring-duty-mismatch.md); no duty corrector is built yet.

The seeded spread of the bias block (30 seeds of 12 mV on every transistor, tt,
`signoff sim benches/dev/bias-mismatch.toml spread --corner tt`, schematic) is σ = 7.0% for the pump unit
current I_u, 6.8% for the ring's I0 and 8.9 mV for vmid. The `model` bench prints the bandwidth and phase
margin at ±3σ of I_u as notes.

## Pins

The analog top (blocks/akerin_pll.sp):

| pin | dir | meaning |
|---|---|---|
| vdd, vss | supply | 0.7 V ± 5% |
| ref | in | 312.5 MHz reference, also the bypass clock |
| rst_n | in | 0 resets the divider and the selector (output on bypass) |
| en | in | 1 enables the bias and the ring |
| hold, holdb | in | 1 and 0 tie vctrl to the buffered vmid (band search) |
| pump_en | in | 1 enables the detector (0 holds up = dn = 0) |
| band2..0 | in | ring band, code up is frequency up |
| icp2..0 | in | pump current (icp + 1) × I_u, I_u = 0.6·vdd/R_u (4 µA at tt), code 3 is 16 µA; the logic drives codes 2 to 5 only |
| m4, s1, s0 | in | divider ratio (programming table below) |
| sel_vco | in | 1 hands the output over to the ring, glitch-free |
| out | out | the clock, into 20 fF |
| vctrl, ck, fb | observe | control voltage, ring output, divided clock |

The logic's top, akerin_ctrl (rtl/), drives every analog input except ref, rst_n and the supplies. Its
ports are clk_ref (ref), clk_fb (fb), rst_n, the register bus (we, addr[3:0], wdata[15:0],
rdata[15:0]), the analog controls above, and the status pins locked, lol, lor and cal_fail. The bus is
clocked by the reference and stops with it. lor comes from the fb domain and rises about 20 ns after
the last reference edge with no reference edge needed, so wire it to a host input if your host must see
a loss of reference at once; otherwise the driver sees it when a bus access times out on the host's
own timer.

## Programming

The divider divides by N = 4M + S. The logic decodes the RATIO register into m4, s1 and s0, and never
sets m4 = 1 with S > 0.

| N | output at 312.5 MHz | m4 | s1 | s0 |
|---|---|---|---|---|
| 12 | 3.750 GHz | 0 | 0 | 0 |
| 13 | 4.0625 GHz | 0 | 0 | 1 |
| 14 | 4.375 GHz | 0 | 1 | 0 |
| 15 | 4.6875 GHz | 0 | 1 | 1 |
| 16 | 5.000 GHz | 1 | 0 | 0 |

## Registers

The bus is synchronous to ref: a write takes effect on the ref rising edge with we = 1, and rdata follows
addr. All registers are 16 bits wide.

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x0 | CTRL | rw | 0x0003 | [0] run: 1 runs the PLL, 0 stops the ring on bypass. [1] auto_cal: 1 takes the band from the search, 0 from BAND. [2] research: writing 1 starts a new search (reads 0) |
| 0x1 | RATIO | rw | 16 | [4:0] N, 12 to 16. A value outside 12 to 16 is ignored. A new N starts a ratio change |
| 0x2 | BAND | rw | 0 | [2:0] band used while auto_cal = 0 |
| 0x3 | ICP_LO | rw | 0x3333 | pump code of bands 0 to 3 in [2:0], [6:4], [10:8], [14:12]. Each code is held to 2..5 on write (below 2 holds 2, above 5 holds 5) |
| 0x4 | ICP_HI | rw | 0x3333 | pump code of bands 4 to 7, same layout and limits |
| 0x5 | STATUS | ro | | [0] locked, [1] lol, [2] lor, [3] cal_fail, [4] cal_done, [5] sel_vco, [8:6] band in use, [12:9] sequencer state, [13] unstable, [14] acq_timeout |
| 0x6 | EVENTS | rw1c | 0 | sticky, write 1 to clear: [0] lol seen, [1] lor seen, [2] cal_fail seen, [3] lock seen, [4] unstable seen, [5] acq_timeout seen |

The pump codes are limited to 2..5 because the loop's bandwidth stays inside 4 to 16 MHz only near the
default code 3, and the detector bench covers codes 2 and 5. unstable is set when lock is lost a second
time in the same band, and acq_timeout when the loop has not locked 1024 reference cycles (3.28 µs)
after it closed. Either one parks the logic with the filter held at vmid, the pump off, the output on
the reference and the band kept, and it hands nothing over until you start a new search: a research
write, a ratio change, a change of the band's source, or a stop and run. cal_fail parks it the same
way.
| 0x7 | ID | ro | 0xA4E1 | constant |

## Bring-up

The sequence below is the C++ driver's (sw/), and each step has run in the logic bench against the model.
Every wait and time-out of the driver is counted on your host's own timer, because the register bus
stops with the reference.

1. Release rst_n. With the reset values alone the PLL searches and locks at N = 16: en and hold rise on
   the third ref edge, the search waits 128 ref cycles for vctrl to settle at vmid, counts, and then
   releases the loop. Lock is declared after 13 lock windows in a row that count exactly 32.
2. For another ratio, call `power_up(n)`. It stops the PLL, writes RATIO (and the pump codes, 2 to 5),
   clears EVENTS and runs it again, so that the search runs once at the new ratio.
3. Poll STATUS until locked = 1 and sel_vco = 1 (`wait_lock()`). A cal_fail result means that no band
   reaches the target inside the lock control range, and the part can't run at that ratio. acq_timeout
   means that the loop did not lock within 3.28 µs of closing, and unstable that it lost lock twice in
   the same band. In all three the output stays on the reference until you start a new search
   (`research()`).
4. To move between ratios while running, write RATIO (`change_ratio(n)`): the output goes to bypass,
   the band is searched again, and the output returns to the ring after lock. The current N changes
   nothing and returns at once.
5. On a loss of lock the logic returns the output to the reference and searches again by itself. On a
   loss of reference it turns the pump off, holds the band and the output, raises lor, and searches again
   once the reference is back. The driver sees the loss on the lor pin, or when a bus access times out,
   and waits it out with `recover()`.

The logic bench (`logic`, model fitted at tt, the whole logic and this driver in d_cosim, with a 100 MHz
host clock for the driver's timer) runs eleven scenarios of the driver: power-up and lock at N = 16
(2.58 µs from reset release, band 6) and at N = 12 after refusing pump codes 1 and 6; a target no band
reaches (cal_fail, never locked); every band 12 % short of 5 GHz (band 7 kept, locked at 0.399 V); a
ratio change from 16 to 12, with the unchanged N returning at once and a write of 11 ignored; a loss
of lock (the reference stepped to 234.4 MHz), bypass and a new search; a loss of reference while locked
(pump off 25.6 ns after the last edge, vctrl droop 87.3 mV at most over a 1 µs gap), seen by the
driver's bus time-out 176 ns after the last edge, and its return (locked again 2.57 µs after it); a
loss of reference during the search, seen on the lor pin 111 ns after the last edge; a band override
held a cycle in 400 short of its target, which never declares lock, parks at the acquisition time-out
and locks after `release_override()`; a search from vctrl near 0 V against one from vmid; and 37 lock
windows with the ref-to-fb offset swept from +7.7 to −6.3 ps, 24 of them within 1.5 ps of zero, under
1 ps rms reference jitter.

## What was not run

- Nothing analog is drawn on this kit, so no figure comes from an extracted layout. The report of every
  margin with wire loads doubled, and the runs at the corners' crossings, are not made yet.
- Random jitter and phase noise are estimates from the ring's impulse sensitivity and .noise, with the
  reference taken as ideal: ngspice has no periodic noise analysis and its devices are silent in a
  transient. The pump's noise uses an assumed gm/I of 10 /V, the divider an assumed 0.1 ps an edge.
- The logic has not been through the stock OpenROAD flow yet, so its area, power and timing are not
  given.
- Mismatch is drawn only where a bench says so (detector, buffer, and the bias block's spread run).
