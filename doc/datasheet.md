# Akerin datasheet

Akerin gives you the 3.75 to 5.0 GHz transmit clock of a 5 GHz serial link from a 312.5 MHz reference,
and it brings itself up at every corner: after reset it places its ring oscillator's band by a counted
search, closes the loop, and hands the output over from the reference to the ring once it has locked.
At N = 16 no register write is needed.

Akerin is an integer-N charge-pump PLL on ASAP7 low-threshold FinFETs. The oscillator is a five-stage
current-starved ring with eight switched-capacitor bands. It is a pre-layout design on predictive
models. Every analog block is a hand-written transistor schematic, simulated with an estimated 0.15 fF
on every net and with ideal R and C at ±20% spread. The logic is synthesisable SystemVerilog, and a C++
driver brings the part up through the register bus. The block pages, the logic page, the model page and
the driver page give the design of each part.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 0.665 | 0.7 | 0.735 | V |
| temperature | −40 | 25 | 125 | °C |
| reference frequency | | 312.5 | | MHz |
| output frequency (N × 312.5 MHz, N = 12 to 16) | 3.75 | | 5.0 | GHz |
| output load | | 20 | | fF |

## Specification

The figures come from the clean-clone CI run of 2026-12-24 from 08:35 (commit 7d3ee15), which ran `signoff run
signoff/akerin.toml` at the five corners below, unless a row names another run. "Schematic" means
transistors, and "model" means the behavioural loop fitted at each corner to block runs of its own bench.
Minimum and maximum are taken over the five corners, and the last column names the corner of the worst
value.

| corner | process | vdd | temperature | R and C |
|---|---|---|---|---|
| tt | tt | 0.7 V | 25 °C | ×1.0 |
| ss_hot, ss_cold | ss | 0.665 V | 125 °C, −40 °C | ×1.2 |
| ff_hot, ff_cold | ff | 0.735 V | 125 °C, −40 °C | ×0.8 |

| parameter | min | typ (tt) | max | unit | limit | bench, source | worst |
|---|---|---|---|---|---|---|---|
| lowest ring frequency (band 0, 0.20 V) | 1.22 | 1.67 | 2.36 | GHz | ≤ 3.75 | `vco`, schematic | ff_hot |
| highest ring frequency (band 7, 0.45 V) | 7.20 | 8.39 | 9.50 | GHz | ≥ 5.0 | `vco`, schematic | ss_hot |
| overlap of adjacent bands | 25.7 | 30.3 | | % | ≥ 8 | `vco`, schematic | ss_cold |
| lock time from reset release, search included | 2.38 | 2.58 to 2.69 | 2.79 | µs | ≤ 3 | `model`, model | ss_hot |
| loop bandwidth, every ratio, R and C at ×0.8 and ×1.2 | 7.09 | 7.31 to 8.22 | 8.36 | MHz | 4 to 16 | `model`, model | ss_hot, ff_cold |
| phase margin, same points | 60.7 | 61.4 | | ° | ≥ 50 | `model`, model | ss_hot |
| random jitter, 10 kHz to 100 MHz (estimate) | 2.02 | 2.62 | 3.39 | ps rms | ≤ 5 (stretch 4) | `model` with the noise budget, estimate | ss_hot |
| control voltage at lock | 0.280 | 0.312 to 0.379 | 0.381 | V | 0.20 to 0.45 | `model`, model | ss_cold, ff_hot |
| vctrl − vmid at the search's first count | | 0.69 | 2.62 | mV | ≤ 10 | `hold`, schematic | ss_cold |
| the same, from vctrl at vdd | | 0.98 | 4.05 | mV | ≤ 10 | `hold`, schematic | ss_cold |
| reference spur | | −83.0 | −82.3 | dBc | ≤ −35 | `pump`, schematic | ff_hot |
| static phase error, \|mean\| + 3σ, 30 seeds, pump codes 2 to 5 | | 12.1 | 15.6 | ps | ≤ 30 | `detector`, schematic | ss_cold |
| shortest output pulse at a handover | 98.9 | | | ps | ≥ 80 | `selector`, schematic | ff_cold |
| shortest output pulse, ring stopped | 99.1 | | | ps | ≥ 80 | `selstop`, schematic | tt |
| output duty from the ring, 30 seeds, 3.75 and 5.0 GHz | 47.4 | | 52.6 | % | 48 to 52 (stretch) | `buffer`, schematic | ss_cold, ff_cold |
| phase error after a 102 ps step, last 10 cycles | | 15.9 | 19.9 | ps | ≤ 30 | `loop`, schematic | ff_cold |
| divider count error, closed loop and N = 12 to 16 | | 0 | 0 | cycles | 0 | `loop`, schematic | |
| supply power at 5 GHz into 20 fF, logic not included | | 5.02 | | mW | ≤ 13 | `loop`, schematic | tt only |
| model against transistors, phase-step response | | 4.7 | 4.7 | % | ≤ 20 | `loop`, model and schematic | tt |
| logic bench, driver scenarios failed | | 0 of 11 | | | 0 | `logic`, model at tt | tt only |
| unknown outputs after reset | | 0 | | | 0 | `logic`, Icarus RTL simulation | tt only |
| logic testbench cases failed | | 0 of 102 | | | 0 | `rtl`, Icarus RTL simulation | no corner |
| loop bandwidth at N = 16 from the blocks' own runs | 7.02 | 7.47 | 8.28 | MHz | 4 to 16 | `loopgain`, schematic | ss_hot |
| phase margin, same point | 61.8 | 64.5 | | ° | ≥ 50 | `loopgain`, schematic | ff_hot |

The duty row misses its stretch limit at every corner, because the ring's own mismatch gives about 1.3%
σ of duty. A continuous duty corrector at the pin was sized and not built, because its settling does not
fit the buffer bench. The jitter row meets its stretch limit of 4 ps at every corner (3.39 ps at
ss_hot).

The seeded spread of the bias block (30 seeds of 12 mV on every transistor, tt,
`signoff sim dev/bias-mismatch.toml spread --corner tt` on commit b4f8a45, schematic) is σ = 7.0% for
the pump unit current I_u, 6.8% for the ring's I0 and 5.3 mV for vmid. The `model` bench prints the
bandwidth and phase margin at ±3σ of I_u as notes.

Two runs outside CI are recorded on the block pages. `make pump-dump` (dump node at code 7, ss_cold, 30
seeds, schematic) gives 68.7 mV at 3σ against 80 mV. `make band-margin-seeded` (band 7 at ss_hot, 30
seeds, schematic) gives a tuning margin of +0.96% at worst (seed 5017), with no seed below 0, since the
V-to-I amplifier's pairs and loads and the vmid buffer's pair are built of unit instances. That run
(commit fe02e4e) was on the VCO before its current was tripled to I0 = 66 I_u, and has not been
repeated since.

![tuning curves](plots/vco_tuning.png)

Tuning curves of the eight bands at tt, made by `make vco-tt` (`vco` bench, schematic).

![model cold start](plots/model_cold_start.png)

A cold start at ss_hot and N = 16, from vctrl = 0 through the band search to lock, made by
`make phase-noise` (`model` bench at ss_hot, model).

![lock transient](plots/lock_transient.png)

The response to a reference phase step at tt, N = 16, band 6, on transistors and in the model, made by
`make loop-tt` (`loop` bench at tt).

![phase noise by source](plots/phase_noise.png)

Phase noise by source at ss_hot, the noise budget's worst corner, made by `make phase-noise` (`model`
bench at ss_hot, estimate).

## Pins

The IP is the analog top akerin_pll and the logic akerin_ctrl, wired together as in the second table.
Every logic level is 0 to vdd.

| pin | dir | level | driven by | meaning |
|---|---|---|---|---|
| vdd, vss | supply | 0.7 V ± 5% | your supply | one supply for the analog blocks and the logic |
| ref | in | clock, 0 to vdd | your reference | 312.5 MHz reference. It clocks the detector, the logic (clk_ref) and the bypass side of the selector |
| rst_n | in | 0 to vdd | your host | 0 resets the logic (at once) and the divider and the selector. The output is on bypass while it is 0 |
| we, addr[3:0], wdata[15:0] | in | 0 to vdd | your host | register bus, written on the ref rising edge with we = 1 |
| rdata[15:0] | out | 0 to vdd | akerin_ctrl | register read, combinational from addr |
| locked | out | 0 to vdd | akerin_ctrl | lock declared and the output on the ring. It falls at once on a loss of reference |
| lol | out | 0 to vdd | akerin_ctrl | lock lost, recovery running |
| lor | out | 0 to vdd | akerin_ctrl | reference lost. It comes from the fb domain and needs no ref edge |
| cal_fail | out | 0 to vdd | akerin_ctrl | no band reaches the target inside the lock control range |
| out | out | clock into 20 fF | akerin_outbuf | the clock, from the reference (bypass) or the ring |
| vctrl, ck, fb | out | analog, clock, clock | akerin_pll | control voltage, ring output and divided clock, for observation only |

| net | from | to | meaning |
|---|---|---|---|
| fb | akerin_pll fb | akerin_ctrl clk_fb | divided ring clock |
| en | akerin_ctrl | akerin_pll en | 1 enables the bias and the ring |
| hold | akerin_ctrl | akerin_pll hold | 1 ties vctrl to the buffered vmid during a search |
| holdb | an inverter on hold | akerin_pll holdb | the complement of hold. Neither top makes it, so you place the inverter |
| pump_en | akerin_ctrl | akerin_pll pump_en | 1 enables the detector, 0 holds up = dn = 0 |
| band[2:0] | akerin_ctrl | akerin_pll band2..band0 | ring band, code up is frequency up |
| icp[2:0] | akerin_ctrl | akerin_pll icp2..icp0 | pump current (icp + 1) × I_u, I_u = 4 µA at tt. The logic drives codes 2 to 5 only |
| m4, s[1:0] | akerin_ctrl | akerin_pll m4, s1, s0 | divider ratio (programming table below) |
| sel_vco | akerin_ctrl | akerin_pll sel_vco | 1 hands the output over to the ring, glitch-free |

The register bus is clocked by the reference and stops with it. lor rises about 20 ns after the last
reference edge. Wire it to a host input if your host must see a loss of reference at once. Otherwise
the driver sees it when a bus access times out on the host's own timer.

## Programming

The divider divides by N = 4M + S, with a 4/5 prescaler and a pulse-swallow counter. Write N to RATIO
and the logic decodes it into m4, s1 and s0. It never sets m4 = 1 with S > 0.

| N | output at 312.5 MHz | M | S | m4 | s1 | s0 |
|---|---|---|---|---|---|---|
| 12 | 3.750 GHz | 3 | 0 | 0 | 0 | 0 |
| 13 | 4.0625 GHz | 3 | 1 | 0 | 0 | 1 |
| 14 | 4.375 GHz | 3 | 2 | 0 | 1 | 0 |
| 15 | 4.6875 GHz | 3 | 3 | 0 | 1 | 1 |
| 16 | 5.000 GHz | 4 | 0 | 1 | 0 | 0 |

## Registers

All registers are 16 bits wide. A write takes effect on the ref rising edge with we = 1, and rdata
follows addr. Bits not listed read 0. Addresses 0x8 to 0xF read 0 and ignore writes.

| addr | register | bits | field | access | reset | meaning |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | [0] | run | rw | 1 | 1 runs the PLL. 0 moves the output to bypass and stops the pump at once, and stops the ring 8 ref cycles later |
| | | [1] | auto_cal | rw | 1 | 1 takes the band from the search, 0 from BAND. A change starts a new search |
| | | [2] | research | w | 0 | writing 1 starts a new search. It reads 0 |
| 0x1 | RATIO | [4:0] | ratio | rw | 16 | N, 12 to 16. A write of any other 16-bit value is ignored, and a write of a new N starts a ratio change |
| 0x2 | BAND | [2:0] | band | rw | 0 | band used while auto_cal = 0. A new value while auto_cal = 0 starts over |
| 0x3 | ICP_LO | [2:0], [6:4], [10:8], [14:12] | icp of bands 0, 1, 2, 3 | rw | 3 each (0x3333) | pump code of each band, held to 2..5 on write |
| 0x4 | ICP_HI | [2:0], [6:4], [10:8], [14:12] | icp of bands 4, 5, 6, 7 | rw | 3 each (0x3333) | the same for bands 4 to 7 |
| 0x5 | STATUS | [0] | locked | ro | 0 | lock declared and the output on the ring |
| | | [1] | lol | ro | 0 | lock lost, recovery running |
| | | [2] | lor | ro | 0 | reference lost, brought into the ref domain |
| | | [3] | cal_fail | ro | 0 | no band reaches the target inside the lock control range |
| | | [4] | cal_done | ro | 0 | the band in use is final for the current start |
| | | [5] | sel_vco | ro | 0 | the output is on the ring |
| | | [8:6] | band | ro | 4 | band in use |
| | | [12:9] | state | ro | 0 | sequencer state (table below) |
| | | [13] | unstable | ro | 0 | lock lost a second time in the same band within 64 lock windows (6.55 µs) of the hand-over |
| | | [14] | acq_timeout | ro | 0 | no lock 1024 ref cycles (3.28 µs) after the loop closed |
| 0x6 | EVENTS | [0] | lol seen | rw1c | 0 | sticky, write 1 to clear |
| | | [1] | lor seen | rw1c | 0 | |
| | | [2] | cal_fail seen | rw1c | 0 | |
| | | [3] | lock seen | rw1c | 0 | |
| | | [4] | unstable seen | rw1c | 0 | |
| | | [5] | acq_timeout seen | rw1c | 0 | |
| 0x7 | ID | [15:0] | id | ro | 0xA4E1 | constant |

STATUS reads 0x0100 in reset. An event in the same cycle as a write that clears it is kept. A pump code
written below 2 is stored as 2 and one above 5 as 5, so ICP_LO and ICP_HI read back what the pump gets.
The codes are limited to 2..5 because the loop's bandwidth stays inside 4 to 16 MHz only near the
default code 3, and the detector bench covers codes 2 and 5.

cal_fail, unstable and acq_timeout each park the logic in FAIL. The filter is held at vmid, the pump is
off, the output stays on the reference and the band is kept. Nothing is handed over until you start a
new search with a research write, a ratio change, a change of the band's source, or a stop and run.
If the reference is lost while the part is parked, lor is raised, and when the reference returns the
part stays parked with the same flag. A search that you write while lor is still high starts when it
falls.

After a loss of lock the PLL searches and locks again by itself. If lock is lost again in the same band
within 64 lock windows (6.55 µs) of the hand-over, the part parks with unstable. A lock that holds
longer than that forgets the earlier loss, so two disturbances further apart each relock.

Writing run = 0 stops the PLL in two steps. The output goes to the reference and the pump stops on the
next ref edge, and the ring stops 8 reference cycles (25.6 ns) later, once the selector has left it.
STATUS then reads OFF. A run = 1 written during those cycles takes effect once the ring has stopped.
rst_n drops every output at once, so stop with run = 0 before you assert rst_n if the output pin must
stay clean.

| state | STATUS[12:9] | en | hold | pump_en | sel_vco |
|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 0 | 0 |
| SEARCH | 1 | 1 | 1 | 0 | 0 |
| WAIT (band override) | 2 | 1 | 1 | 0 | 0 |
| ACQUIRE | 3 | 1 | 0 | 1 | 0 |
| LOCKED | 4 | 1 | 0 | 1 | 1 |
| FAIL | 5 | 1 | 1 | 0 | 0 |
| LOR | 6 | 1 | held | 0 | held |
| STOP (the stop's wait) | 7 | 1 | 0 | 0 | 0 |

## Bring-up

The C++ driver in sw/ brings the part up as below. You supply its bus calls and your host's timer, and
every wait and time-out is counted on that timer, because the register bus stops with the reference.

1. Release rst_n. With the reset values alone the PLL starts at N = 16. en and hold rise on the third
   ref edge, the search waits 128 ref cycles for vctrl to settle at vmid, counts, and closes the loop.
   Lock is declared after 13 lock windows in a row that each count exactly 32.
2. Call `check_id()`, which reads ID and expects 0xA4E1.
3. At N = 16, call `wait_lock()`. It polls STATUS every 30 ns until locked = 1 and sel_vco = 1, for up
   to 6 µs. It returns early with `cal_fail`, `unstable`, `acq_timeout` or `lost_reference` when the
   logic raises that flag or the bus stops answering.
4. For another ratio or other pump codes, call `power_up(n, pump)`. It refuses N outside 12 to 16 and
   codes outside 2 to 5 before any write. It writes CTRL = 0x0002 (stop), waits for the state to read OFF,
   writes RATIO, ICP_LO and ICP_HI, reads RATIO back, clears EVENTS, writes CTRL = 0x0003 (run with the search) and waits for lock as in step 3.
5. Act on the result. `cal_fail` means that no band reaches the target inside the lock control range, so
   the part can't run at that ratio. Call `stop()` and report it. `acq_timeout` means that the loop did
   not lock within 3.28 µs of closing, and `unstable` that it lost lock twice in the same band. You can
   try `research()` once and stop the part if the result repeats.
6. Poll `take_events()` as often as your link tolerates a late reaction. It reads EVENTS, clears the bits
   it read, and adds `NO_REFERENCE` when the lor pin is high or the bus does not answer.
7. On any event, call `recover(events)`. After a loss of reference it waits for the bus to answer and
   for lor to clear, for up to 20 µs each, and then for lock. After a loss of lock it waits for lock. The
   logic itself returns the output to the reference, searches again and hands back on lock.

| routine | bus accesses | returns |
|---|---|---|
| `change_ratio(n)` | reads RATIO. A new N is written, then STATUS is polled until cal_done = 0 (up to 200 ns) and until lock | as `wait_lock()`, at once for the current N on a locked part, `refused` outside 12 to 16 |
| `research()` | reads CTRL, writes it back with run = 1 and research = 1, then waits as `change_ratio` | as `wait_lock()` |
| `override_band(b)` | writes BAND = b and CTRL = 0x0001, then waits for cal_done = 0 | false when the bus did not answer |
| `release_override()` | writes CTRL = 0x0003, then waits for cal_done = 0 | false when the bus did not answer |
| `stop()` | writes CTRL = 0x0002, then polls STATUS until the state reads OFF (up to 200 ns) | false when the bus did not answer or the stop did not end |

The logic bench (`signoff sim signoff/akerin.toml logic --corner tt`, model fitted at tt, the whole logic
and this driver in d_cosim, with a 100 MHz host clock for the driver's timer) runs eleven scenarios of
the driver. In the CI run above (2026-12-24 from 08:35) they gave the following.

| case | what it shows | figure |
|---|---|---|
| power_up_16 | lock from reset values with no bus write | locked 2.58 µs after reset release, band 5 |
| power_up_12 | pump codes 1 and 6 refused before any write, then `power_up(12)` | locked at the end of its 2.73 µs run |
| cal_fail | every band too slow | cal_fail, never locked, stopped |
| short_bands | every band 12% short of 5 GHz | band 7 kept with cal_fail = 0, locked at 0.400 V |
| ratio_change | 16 to 12, the unchanged N and a write of 11 | unchanged N returns at once, 11 ignored |
| loss_of_lock | the reference stepped to 234.4 MHz | lol, bypass, a new search and lock |
| lor_locked | a 1 µs outage while locked, seen by the driver's bus time-out | pump off 25.4 ns after the last edge, vctrl droop 91.7 mV, seen after 176 ns, locked again after the return |
| lor_search | an outage during the search, seen on the lor pin | seen 111 ns after the last edge |
| band_override | a band held a cycle in 400 short of its target | no lock, acquisition time-out, lock after `release_override()` |
| search_zero_vmid | a search started near 0 V against one from vmid | the same band, or the other band of a near tie |
| lock_windows | 102 lock windows, ref-to-fb offset swept from +7.6 to −6.3 ps, 1 ps rms reference jitter | no loss of lock |

## Logic layout

The logic, akerin_ctrl, is placed and routed by the kit's stock OpenROAD flow (`make flow`, or the
`flow` bench). Synthesis maps at the slow corner, and every later step times the slow and fast corners
with a 5% derate on every delay. The figures are from `signoff sim signoff/akerin.toml flow` on commit
c1bc5be (layout).

| parameter | slow | fast | unit | limit |
|---|---|---|---|---|
| worst setup slack | 0.548 | 0.668 | ns | ≥ 0 |
| worst hold slack | 0.050 | 0.020 | ns | ≥ 0 |
| power, ref and fb at 312.5 MHz, default activity | 244 | 387 | µW | |
| DRC violations, antenna violations, unrouted nets | 0, 0, 0 | | | 0 |
| cells (162 tap and 222 tie cells among them, fillers left out) | 1840 | | | |
| cell area, die | 217.6, 24.0 × 24.0 | | µm², µm | |

The constraints state ref at 3200 ps and fb at 1263 ps, 12 cycles of the ring at its highest frequency
at any corner (9.50 GHz, ff_cold). The two clocks are asynchronous, and each crossing is bounded by one
fb or ref period at the synchronisers' first stages.

![logic layout](plots/logic_layout.png)

The routed logic, drawn from the flow's final layout by `make logic-layout`.

## What was not run

- Nothing analog is drawn on this kit, so no figure comes from an extracted layout, and every wire load
  is the estimated 0.15 fF a net. The wire-load report (`make wireload`) gives every margin with that load
  doubled, and the crossings report (`make crossings`) each block's shortest bench at the corners'
  crossings; both are generated pages beside this one.
- The logic's layout comes from the stock OpenROAD flow with the kit's slow and fast Liberty views. No
  parasitic extraction beyond the flow's own estimate and no LVS were run (the flow's `make lvs` does
  not run as installed).
- Random jitter and phase noise are estimates from the ring's impulse sensitivity and .noise, with the
  reference taken as ideal, because ngspice has no periodic noise analysis and its devices are silent in
  a transient. The pump's noise is measured by its own .noise runs at the N = 16 lock point, and the
  divider's added jitter by .noise at its path nodes at the divider run's last fb edges. The control
  chain is measured at every ratio's own lock point. The ring's own devices (about 7% of the jitter
  power) are measured at the N = 16 lock point and scaled as f² to the other ratios.
- Mismatch is drawn only where a bench says so (detector, buffer, and the bias block's spread run).
- The logic bench runs at tt only. The power figure is at tt only and leaves out the logic.
