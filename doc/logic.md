# Akerin logic

The logic brings the PLL up by itself and keeps it running. After you release rst_n it enables the bias
and the ring, places the ring's band by a counted search, closes the loop, and hands the output over
from the reference to the ring once it has declared lock. It then watches the lock and the reference,
searches again by itself after either is lost, and holds the registers through which you set the ratio,
the band and the pump codes.

The logic is synthesisable SystemVerilog in rtl/, one module a file, with akerin_ctrl at the top. It
runs on two clocks, the reference (clk_ref, 312.5 MHz) and the divided VCO clock (clk_fb). The two are
asynchronous, and every signal that crosses between them goes through a two-flop synchroniser
(akerin_sync) or a handshake built on one.

| module | clock | function |
|---|---|---|
| akerin_ctrl | both | top level with the resets, the gates after the sequencer and the pins |
| akerin_regs | ref | bus, registers and the pump code of the band in use |
| akerin_seq | ref | start-up and mode sequencer |
| akerin_bandcal | both | band search by fb counts |
| akerin_lockdet | both | lock and loss of lock from 32-cycle fb counts |
| akerin_refmon | both | loss of reference, judged in the fb domain |
| akerin_sync | any | two-flop synchroniser, also used as a reset synchroniser |
| akerin_pkg | | FIRST_COUNT_CYC, ACQ_TIMEOUT_CYC, STOP_WAIT_CYC, LOCK_HELD_CYC, the sequencer's state codes and the ratio decode |

## Ports

Every output is a flop, or a gate of flops where noted.

| port | dir | meaning |
|---|---|---|
| clk_ref | in | reference |
| clk_fb | in | divided VCO clock, period 1.2 ns or longer |
| rst_n | in | reset, asserted asynchronously and released through two flops in each domain |
| we, addr[3:0], wdata[15:0] | in | register write on the ref rising edge with we = 1 |
| rdata[15:0] | out | register read, combinational from addr |
| band[2:0] | out | ring band, code up is frequency up |
| icp[2:0] | out | pump code of the band in use (a multiplexer of register flops) |
| m4, s[1:0] | out | divider ratio N = 4M + S, with M = 4 when m4 = 1 and 3 otherwise |
| en | out | ring and bias enable |
| hold | out | loop filter held at vmid |
| pump_en | out | charge pump enable (the sequencer's enable, gated off by the reference monitor) |
| sel_vco | out | output selector, 1 for the VCO and 0 for the bypass to the reference |
| locked | out | lock declared (gated off by the reference monitor) |
| lol | out | lock lost, recovery running |
| lor | out | reference lost (the monitor's fb-domain flop) |
| cal_fail | out | no band reaches the target inside the lock control range |

## Bring-up from reset

With the reset values alone the PLL starts, searches and locks at N = 16, so you need no bus write.

1. Hold rst_n low for at least one ref period. Every output takes its reset value at once. The ring is
   off, the output is on bypass, the band is 100, N is 16 (m4 = 1, s = 00) and icp is 3.
2. Release rst_n. The ref domain leaves reset on the second ref rising edge. On the next edge en and
   hold rise together and the search begins. The bus takes writes from that edge on.
3. The search waits FIRST_COUNT_CYC (128) ref cycles with hold = 1 so that vctrl settles at vmid, and
   then counts fb as described under the band search below. The fb domain leaves reset two fb edges
   after the ring starts.
4. At the end of the search hold falls and pump_en rises on the same edge (state ACQUIRE).
5. After 13 lock windows in a row that each count exactly 32, sel_vco and locked rise on the same edge
   (state LOCKED), and the output is handed over to the VCO.

To run at another ratio, write RATIO at any time, for example right after reset. To stop the PLL,
write CTRL = 0x0002, and write 0x0003 to start it again from step 2 (see Stopping below).

| step, in ref cycles from the edge where en and hold rise | cycles |
|---|---|
| first count window opens | 129 |
| search ends, pump on | 283 to 365 (0.91 to 1.17 µs) |
| lock declared | 13 exact 32-cycle windows after the loop has settled, plus up to one window and a few cycles of synchronisers |
| acquisition time-out | 1024 after the pump comes on (3.28 µs) |

The start fits the lock-time limit as follows. Reset to en takes 3 cycles and the search up to 1.17 µs,
including the 0.41 µs wait. The loop then settles inside the first lock window, which is dropped, and
lock detection takes 13 more. In the logic bench (model at tt) the search ends 1.15 µs after reset
release at N = 16 and 0.96 µs at N = 12, and lock follows 1.43 µs later (2.58 and 2.38 µs from reset
release, against 3 µs). ACQ_TIMEOUT_CYC is 2.3 times that acquisition, and a start that times out ends
4.5 µs after reset release at the latest.

## Sequencer states

The sequencer's state is read in STATUS[12:9]. Each state sets the analog controls as below.

| state | code | en | hold | pump_en | sel_vco |
|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 0 | 0 |
| SEARCH | 1 | 1 | 1 | 0 | 0 |
| WAIT (band override) | 2 | 1 | 1 | 0 | 0 |
| ACQUIRE | 3 | 1 | 0 | 1 | 0 |
| LOCKED | 4 | 1 | 0 | 1 | 1 |
| FAIL (cal_fail, unstable or acq_timeout) | 5 | 1 | 1 | 0 | 0 |
| LOR | 6 | 1 | held | 0 | held |
| STOP (the stop's wait) | 7 | 1 | 0 | 0 | 0 |

## Stopping

A write of run = 0 stops the PLL in two steps. On the next ref edge the sequencer enters STOP: sel_vco,
pump_en and hold fall, locked and every flag clear, and the output goes to the reference while the
ring still runs. STOP_WAIT_CYC (8) ref cycles later en falls and the state reads OFF. The selector needs
running ck edges to leave the ring, and a ring stopped under it could cut its last pulse to a runt on
the pin. The stop is the same from every state, including LOR, where the output can still be on the
VCO.

A stop always runs to its end. A run = 1 written during the wait does not shorten it: en falls at the
end of the wait, and on the next edge en and hold rise together and a new search begins, as after a
stop that had ended. Wait for STATUS[12:9] to read OFF (the driver's `stop()` does) before anything that
needs the ring stopped. Asserting rst_n drops every output at once, including en and sel_vco, so stop
with run = 0 first where the pin must stay clean.

## Registers

All registers are 16 bits wide. Writes take effect on the ref rising edge. A write to an address not
listed is ignored, and such an address reads 0.

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x0 | CTRL | rw | 0x0003 | [0] run, 1 runs the PLL and 0 stops the ring on bypass. [1] auto_cal, 1 takes the band from the search and 0 from BAND, and a change starts over. [2] research, writing 1 starts a new search, and the bit reads 0 |
| 0x1 | RATIO | rw | 16 | [4:0] N, 12 to 16. A write outside 12 to 16 is ignored. A write of a new N starts a ratio change, and rewriting the current N does nothing |
| 0x2 | BAND | rw | 0 | [2:0] band used while auto_cal = 0. A new value while auto_cal = 0 starts over |
| 0x3 | ICP_LO | rw | 0x3333 | pump code of bands 0 to 3 in [2:0], [6:4], [10:8] and [14:12], each held to 2..5, other bits read 0 |
| 0x4 | ICP_HI | rw | 0x3333 | pump code of bands 4 to 7, in the same layout |
| 0x5 | STATUS | ro | | [0] locked, [1] lol, [2] lor, [3] cal_fail, [4] cal_done, [5] sel_vco, [8:6] band in use, [12:9] sequencer state, [13] unstable, [14] acq_timeout |
| 0x6 | EVENTS | rw1c | 0 | sticky, write 1 to clear. [0] lol seen, [1] lor seen, [2] cal_fail seen, [3] lock seen, [4] unstable seen, [5] acq_timeout seen |
| 0x7 | ID | ro | 0xA4E1 | constant |

STATUS[2] is the reference monitor's trip brought into the ref domain. cal_done is 1 once the band in
use is final for the current start, after a search or after the wait of a band override. An event in the
same cycle as a write that clears it is kept.

Each pump code is held to 2..5 as it is written. A code below 2 is stored as 2 and one above 5 as 5, so
ICP_LO and ICP_HI read back what the pump gets. The loop's bandwidth stays inside 4 to 16 MHz only near
the default code 3 (16 µA), and the detector bench covers codes 2 and 5.

## Band search

The search runs with hold = 1 and the divider at the wanted N, so the ring sits at its band's frequency
at vmid and the target fb count in W ref cycles is W.

1. Band 100 is set and held through the wait of FIRST_COUNT_CYC cycles.
2. Three binary steps each set the trial bit, wait 8 cycles and count fb over 16 cycles. A count of 16
   or less keeps the bit.
3. The result b is counted over 64 cycles. A count of exactly 64 keeps b.
4. Otherwise the neighbour towards the target (b + 1 when b counted below 64) is counted over 64 cycles
   after an 8-cycle wait. The nearer of the two is kept (b on a tie), unless only the other one passes
   the limits of step 5. At band 0 or 7, with no neighbour that way, b is kept.
5. cal_fail is set when the kept band counted below 56 or above 76.

Each wait follows a band change. A step that leaves the band unchanged opens its window on the next
cycle.

Keeping the bit on a count of 16 is what makes three candidates enough. A 16-cycle count reads within
one of 16·f/f_target, so a kept band is at most 1/16 fast and the band above it is surely fast. The
nearest band is then b − 1, b or b + 1, and because the bands are monotonic the sign of b's 64-cycle
error shows which neighbour can be nearer. This holds while every band step exceeds 1/16 (6.25 %), and
the ring's steps are 9 % or more. The kept band is the nearest at vmid within one count (1.6 %). A rule
that kept the bit only on a count below 16 could end one band low when the steps are uneven. It would
then count b and b + 1 and never b + 2, the nearest.

The cal_fail limits come from the least tuning that any band has inside the lock control range (0.20 to
0.45 V) at any corner. The `vco` bench on the schematic at the five corners (`signoff sim
signoff/akerin.toml vco --corner C`) gives 17.26 % above vmid (tune_up_pct, ff_hot) and 17.76 % below
(tune_dn_pct, ss_hot). A count reads within one of the true value, so each limit keeps one count of
margin.

| kept count | the true count can be | tuning it needs | verdict |
|---|---|---|---|
| 56 | 55.0 | 16.4 % up | passes |
| 55 | 54.0 | 18.5 % up | cal_fail |
| 76 | 77.0 | 16.9 % down | passes |
| 77 | 78.0 | 17.9 % down | cal_fail |

The widest step between bands is 29.9 % (ss_cold). A target midway in it leaves the band below at 55.7
counts, which may read 55, and the band above at 72.3, so the search keeps the band above when only it
passes. Both bands of a step fail together only for a step above 35.7 %, so every target from 3.75 to
5.0 GHz has a band that passes. The limits (SLOW_ERR_MAX and FAST_ERR_MAX in akerin_bandcal) must be
revised when the ring's tuning or band steps change.

Each count window is a ref-domain request brought into the fb domain by two flops. The fb counter counts
while the synchronised request is high and saturates at 255. The request comes back to ref through two
flops, and the count is read only after that acknowledge has been seen and has fallen again, so the
counter has stopped. A window with no clean handshake within 16 cycles reads 0, which happens when fb is
stopped or slower than about ref/7.

## Lock detection

The lock detector cuts time into windows of 32 ref cycles, with boundaries on the ref falling edge. In
lock the fb rising edges sit on the ref rising edges, half a period from every boundary, so every count
is exactly 32. Each boundary is a toggle brought into the fb domain by two flops. The fb counter starts
again at every boundary it sees and holds the finished count, which returns to ref with the toggle's
acknowledge. The windows therefore tile time with no gap, and the sum of (count − 32) over windows is
the phase drift in cycles, within one.

Lock is declared after 13 windows in a row that count exactly 32 (LOCK_WINDOWS in akerin_lockdet). A
loop that slips one cycle every S ref cycles moves a count by one every S/32 windows, so it never shows
13 exact windows in a row while S is below 448. That covers a loop parked at a rail 0.25 % off target
(S = 400), which shorter or looser runs would hand over. The first window after the sequencer enables
the detector is dropped, because it began before.

Once locked, a window is good when its count is 31, 32 or 33 and none of the following holds:

- the same ±1 as the window before
- a cycle slip, which is either a second window of 31 or 33 within four windows, or the sum of
  (count − 32) since the last bad window reaching ±2
- no count within 48 ref cycles (fb stopped)

A bad window clears the lock. The ±1 tolerance in lock rides out a single disturbance of half a cycle or
more, such as a step of the reference's phase, without a hand-back.

## Loss of lock

A bad window while locked is a loss of lock. On the next edge lol rises, sel_vco falls (bypass), hold
rises, the pump stops and a new search starts. lol falls at the next lock, and EVENTS[0] records the
loss.

The sequencer remembers the band of the last loss of lock. If lock is lost again in the same band, the
loop is taken to be slipping there (at a rail, or with too little tuning). The sequencer then parks in
FAIL with unstable set (STATUS[13], EVENTS[4]) instead of handing the output over a third time.

The earlier loss is forgotten once the lock has held for LOCK_HELD_CYC (2048) ref cycles, 64 lock
windows or 6.55 µs from the hand-over, so two disturbances further apart than that each relock. A new
search that you ask for over the bus, or a stop, forgets it too. A loss of reference is not counted.
Note that a loop slipping at a rail less often than about once in 1600 ref cycles (0.06 % off target)
holds lock for longer than LOCK_HELD_CYC between its losses, so it is handed over again after each one
rather than parked. In the behavioural testbench (`make rtl-ctrl-bench`) a slip every 1500 cycles parks
with unstable after 2 hand-overs, and a slip every 1700 cycles hands over 6 times in 60 µs.

## Ratio change

A write of a new N to RATIO makes a ratio change. On one edge the output goes to bypass, hold rises,
the pump stops, and m4 and s take the new ratio. The search, lock and hand-over then follow as at
start-up. m4 and s come only from the ratio_code function of akerin_pkg, which sets m4 = 1 only for
N = 16 (S = 0).

## Band override and new searches

With auto_cal = 0 the band comes from BAND. To override the search, write BAND and then CTRL = 0x0001.
Every change of the band's source starts over as a research write does. That includes clearing or
setting auto_cal, and a new BAND value while auto_cal = 0. A BAND write while the search is the source
is only stored. The override still waits FIRST_COUNT_CYC cycles with hold = 1, then closes the loop and
needs lock before the output is handed over. Write CTRL = 0x0003 to return to the search.

## Loss of reference

The reference monitor runs in the fb domain whenever the ring is enabled. Every ref falling edge
advances a three-bit Gray count, which the fb domain samples through two flops. The monitor counts fb
edges with no change of that count and trips at 4 while the pump is on, or at 8 while it is off,
because fb runs up to 2.7 times the reference while a search visits band 7.

On a trip, in the fb domain and with no ref edge needed, pump_en and locked fall and lor rises. The
band, en, hold and sel_vco stay as they were, so the output stays on the VCO. When ref edges come back
the sequencer enters LOR, freezes the search, and after 8 more ref edges raises its release request. The
monitor drops its trip on the rising edge of that request, not on its level. Once lor has fallen the
sequencer treats the event as a loss of lock, so lol rises and a new search starts. lor therefore lasts
about 14 ref edges after the reference returns. EVENTS[1] records the loss.

A second loss of reference can come while the release is on its way, with the request frozen high in
the stopped ref domain. The monitor trips again after its edge count, because only an edge of the
request clears it, so lor rises during the second outage too. If the trip is still held 32 ref cycles
after the request rose, the sequencer drops the request for 32 cycles, raises it again, and records
EVENTS[1] once more.

A loss of reference while parked in FAIL raises lor as in any other state, because the monitor runs
whenever the ring does. On the return the sequencer goes back to FAIL with the same flags, hold = 1
and the output on the reference. It raises no lol and starts no search. A research, ratio or
band-source write that arrives while lor is still held is kept, and its search starts on the return.

The fb domain is held in reset while en = 0, so the trip clears when you stop the PLL. Its reset comes
from the ref domain's synchronised reset and en. It is therefore asserted as soon as rst_n is, also
when rst_n is low from power-up and the ring has never run.

## When the logic parks in FAIL

Three results park the sequencer in FAIL. cal_fail is set when the search finds no band that passes its
limits. acq_timeout (STATUS[14]) is set when the loop has not locked ACQ_TIMEOUT_CYC (1024) ref cycles
after it closed. unstable (STATUS[13]) is set when lock is lost a second time in the same band. In FAIL
the filter is held at vmid, the pump is off, the output stays on the reference and the band is kept, so
a band that the loop can't pull in never leaves the part on bypass without a flag.

Nothing is handed over until a new search starts, and a loss of reference while parked keeps the
flags (see Loss of reference). All three flags are cleared by whatever starts a search:

- a research write (the driver's `research()`)
- a ratio change
- a change of the band's source
- a stop (run = 0, the driver's `stop()`), and then run = 1 (`power_up()`)

## Clocks and timing constraints

clk_ref and clk_fb are asynchronous clock groups. The paths that cross are the first flops of each
akerin_sync, and the held counts of the band search (cnt) and of the lock detector (held), which the
handshakes keep stable while they are read. Both edges of clk_ref are used, because the lock windows'
boundaries and the monitor's Gray count are launched on the falling edge. clk_fb's fastest period is
1.2 ns.

## Verification

`make rtl-test` runs the lint, the three Icarus testbenches, the two reset tests and the band search's
d_cosim decks. Each testbench prints one line a case and "N passed, N failed", and the
make target fails on any failed case. The testbench of akerin_ctrl drives a behavioural ring and
divider in SystemVerilog. Its ring runs at its band's frequency at vmid, moves towards the target over
0.9 µs once the loop closes, and, when the target lies inside the band's tuning, makes fb follow the
ref rising edges with an offset and jitter.

| command | what it checks |
|---|---|
| `make rtl-lint` | Verilator lint with all warnings, of akerin_ctrl and of the band search's d_cosim top |
| `make rtl-ctrl-bench` | akerin_ctrl against the behavioural ring. Power-up to lock at N = 12 and 16 and at every ratio. Targets no band reaches, and the cal_fail limits at both edges. Every band 12 % short of N = 16, locking, and timing out with a ring that tunes only 10 %. Ratio change and loss of lock. Loss of reference while locked and during a search, and two losses of reference 8, 12 and 16 edges apart. A band override 2 % off that times out and one that locks, and changes of the band's source. Uneven band steps (band 4 5.7 % below the target, band 5 3.0 % above) over 64 start phases, where a rule that kept the bit only below 16 would end in band 4. The ref-to-fb offset swept through 0 ± 5 ps with jitter over 120 windows. Slipping loops, loops drifting a cycle every 100 and 400 ref cycles (both signs) and one at the exact frequency over 40 µs. A loop that loses lock twice in one band (unstable), and two losses 30 µs, 1.25 and 0.75 LOCK_HELD_CYC apart. Loops slipping a cycle every 1500 ref cycles (parked) and every 1700 (relocked after each loss). A 1 µs loss of reference while parked with each of unstable, cal_fail and acq_timeout, and a research written while lor is held. Research, pump codes held to 2..5, and stops from lock, with run = 1 written during the wait, and from LOR with the output on the VCO. On every fall of en outside reset, sel_vco and pump_en low for STOP_WAIT_CYC cycles before it. The first window of every search no earlier than FIRST_COUNT_CYC cycles after hold rises |
| `make rtl-lockdet-bench` | the lock rules on exact window counts. Each case plays fb as a list of window counts. After every boundary the detector launches, the testbench places that window's fb edges evenly inside it, so each count is known exactly, and a count of 0 stops fb. The case gives the locked flag expected after each judged window. The cases are 13 exact windows and 12, each restart in acquisition, slips every 400 and 448 cycles, each loss-of-lock rule with both signs in lock, and fb stopping |
| `make rtl-bench` | the band search through its d_cosim top, against a ring whose bands follow f(b) = f7/(1 + a(7 − b)) and an ideal divider with seeded jitter that does not accumulate. The rule is checked decision by decision against the counts taken, with the limits' edges, a nearer band that fails beside one that passes, the count accuracy, saturation, a stopped or pausing ring and the window timing |
| `make rtl-ctrl-reset` | every output of akerin_ctrl and every register read must be known (no x or z) from 1 ps after rst_n falls, however the flops powered up, and at every ref cycle afterwards. With rst_n low from time zero there is no falling edge, so the outputs must be known from the first ref edge on. The seven phases add a reset with no clock, a release with no reference, a reset during a search and a release with a dead ring, which must end in cal_fail |
| `make rtl-reset` | the same rule for the band search's d_cosim top, in five phases, with fb stopped and with start low among them |
| `make rtl-cosim-test` | both d_cosim libraries of the band search in ngspice, against a banded digital oscillator whose band 5 sits 1 % above the 4.375 GHz target and band 4 10 % below, so the search must end in band 5 with cal_fail = 0 |
| `make rtl-synth` | akerin_ctrl synthesises (Yosys generic cells), and its size is printed |
| `signoff sim signoff/akerin.toml rtl --corner tt` | the five Icarus testbenches above, compiled by rtl/rtl.mk, printing `failures` and `cases` summed over them (rows rtl_failures and rtl_cases). A case that does not finish within its testbench's time bound counts as failed, and a testbench that fails to compile, crashes, exceeds 300 s or prints no summary stops the bench with an error |
| `signoff sim signoff/akerin.toml logic --corner tt` | the whole logic and the C++ driver closed around the model fitted at tt, in the driver's bring-up scenarios (below) |

The reset tests print `reset_unknowns = N` as well, and fail unless it is 0.

| figure | value | run |
|---|---|---|
| akerin_ctrl testbench | 45 passed, 0 failed | `make rtl-ctrl-bench` (RTL simulation, behavioural ring) |
| reset to lock, N = 16 / 12 | 3.31 / 3.10 µs | `make rtl-ctrl-bench`, behavioural ring with 0.9 µs settling |
| lor after the last ref edge, locked | 20.8 ns (7 fb edges) | `make rtl-ctrl-bench` |
| hand-overs in 40 µs, drift of a cycle every 100 / 400 ref cycles | 0 / 0, parked with acq_timeout | `make rtl-ctrl-bench` |
| acquisition time-out after the loop closes | 1024 ref cycles | `make rtl-ctrl-bench` |
| first window after hold rises, 139 searches | 129 ref cycles at least | `make rtl-ctrl-bench` |
| en after sel_vco at a stop | 8 ref cycles (STOP_WAIT_CYC), 7 to 8 fb edges meanwhile | `make rtl-ctrl-bench` |
| second loss of lock 30 µs / 8.2 µs / 4.9 µs after the relock | relocked / relocked / unstable | `make rtl-ctrl-bench` |
| 3000 cycles after an outage while parked | FAIL with the flag kept, no search, no hand-over | `make rtl-ctrl-bench` |
| RTL bench | failures = 0, cases = 102 | `signoff sim signoff/akerin.toml rtl --corner tt` |
| lock detector testbench | 19 passed, 0 failed | `make rtl-lockdet-bench` |
| band search testbench | 26 passed, 0 failed | `make rtl-bench` |
| reset tests | reset_unknowns = 0, 7 and 5 passed | `make rtl-ctrl-reset`, `make rtl-reset` |
| size | 1266 cells, 220 flip-flops | `make rtl-synth` |

### Closed around the model

The logic bench (`signoff sim signoff/akerin.toml logic --corner tt --out build/sig-logic`) fits the
model at tt from its own block runs. It runs each case as one scenario of the C++ driver against the
whole logic in d_cosim, with a 100 MHz host clock for the driver's timer. Every figure below is model,
from the bench at tt on 8f46ec9.

| case | driver scenario | what it shows | figure |
|---|---|---|---|
| power_up_16 | power_up_16 | lock from reset values, no bus write | locked 2.58 µs after reset release, band 5, 0.377 V |
| power_up_12 | power_up_n | pump codes 1 and 6 refused before any write, then lock at N = 12 | locked 2.38 µs after reset release |
| cal_fail | cal_fail | every band too slow gives cal_fail, no lock and a stop | |
| short_bands | power_up_16 | every band 12 % short of 5 GHz, band 7 kept with cal_fail = 0, and lock | band 7 at 0.401 V |
| ratio_change | ratio_change | the current N returns at once, then 16 to 12 with bypass and a new search | 10 ns for the unchanged N |
| loss_of_lock | loss_of_lock | the reference stepped to 234.4 MHz gives lol, bypass, a new search and lock | lol 146 ns after the step, band 5 to 4 |
| lor_locked | lor_locked | a 1 µs outage while locked, seen by the driver's bus time-out | pump off 25.4 ns after the last edge, droop 91.7 mV, seen 176 ns after the last edge, locked again 2.57 µs after the return |
| lor_search | lor_search | a 0.3 µs outage in the search, seen on the lor pin | seen 111 ns after the last edge |
| band_override | band_override | a band held flat a cycle in 400 short (a loop slipping every 400 cycles at the rail) gives no lock and an acquisition time-out, then `release_override()` locks | parked 1024 cycles after the loop closed |
| search_zero_vmid | search_from_stop | the same band from a search started near 0 V as from vmid, or the two bands of a near tie (each count within one of the least error at vmid, as lor_search judges) | 26 mV as hold rose; band 5 from 0 V and 6 from vmid, a near tie at N = 16 |
| lock_windows | hold_lock | 102 lock windows with the ref-to-fb offset swept from +7.6 to −6.3 ps under 1 ps rms jitter | 0 losses of lock |

The bench printed failures = 0, cases = 11 and reset_unknowns = 0 in 3.45 minutes at tt on the shared
machine (load 4.4 to 6.1). The ring table and the block runs took 2.7 minutes of it and the 12 model
runs, 55.1 µs of model time, 42 s.

#### The event deck

The bench runs the model in its event deck (`akerin.model.build_deck(..., square=True)`). It has the
model's equations and fitted values, and differs from the deck of the model and loop benches only in
where ngspice places its time points.

| item | event deck (logic bench) | model and loop benches |
|---|---|---|
| ring output | square, each step bound to end 0.1 ps past the next edge | tanh of the phase, through a 1 Ω, 1 pF node |
| steps between ring edges | equal, at most 0.95 of the maximum step | set by the 1 pF node's truncation error |
| reference | digital edges from a `d_source` file | PWL with 0.2 ps ramps through `adc_bridge` |
| up and dn to the pump | through a 1 Ω, 1 pF node | direct |
| maximum step | 36 ps | 4 ps |
| d_cosim output delay | 40 ps | 10 ps |

Keep the d_cosim delay above the maximum step. d_cosim cuts any longer step to show an output, and a cut
step that ngspice then rejects leaves the logic ahead of the analog side, which the runner fails. fb
still reaches the detector t_div after the ring edge, because its own delay is shortened by as much.
The node on up and dn makes the step control shorten the backward Euler step that ngspice takes where
each pump ramp starts. Without it the pulse that starts first gains charge, and a static offset reads
0.5 ps nearer zero.

A closed loop pulled in from 5 mV off its lock point (made-up table and first-cut values, band 6,
N = 16) follows the deck of the model bench within 2.5 ps over a pull-in of 367 ps, and a run of that
deck at a 1 ps maximum step within 0.9 ps (`tests/test_model.py`, test_square_ring_follows_the_smooth_ring,
holds the first within 5 ps). The lock_windows deck at tt, run to 3.2 µs, read a static offset of
+7.71 ps in the event deck at a 36 ps maximum step and in the other deck at 1 ps.

The maximum step moved no figure of the bench. The bench runs at tt only, so tt is its worst corner,
and failures = 0, cases = 11 and reset_unknowns = 0 before and after. The values its checks judge are
below, from the bench at tt before (f69151b, the model bench's deck at 4 ps) and after (8f46ec9).

| value | limit | before | after |
|---|---|---|---|
| phase error of the last 10 cycles, largest of six cases | 30 ps | 3.8 ps | 0.8 ps |
| power_up_16 lock after reset release | | 2.583 µs | 2.583 µs |
| lol after the reference step | | 146 ns | 146 ns |
| pump off after the last reference edge | 30 ns | 25.4 ns | 25.4 ns |
| vctrl droop over the 1 µs outage | | 91.7 mV | 91.7 mV |
| lock again after the reference returned | | 2.566 µs | 2.566 µs |
| driver saw the outage, locked and searching | 250 ns | 176 and 111 ns | 176 and 111 ns |
| vctrl as hold rose, search from 0 V | 50 mV | 25.7 mV | 25.7 mV |
| lock_windows offset at the sweep's ends | ±5 ps | +7.7 and −6.1 ps (37 windows) | +7.7 and −6.2 ps (102 windows) |

## Layout

akerin_ctrl is taken through the stock OpenROAD flow (OpenROAD-flow-scripts, platform asap7), from
synthesis to the final reports. `make flow` runs flow/run.sh into build/flow on two cores, one log a
step, and `make logic-layout` draws the routed block from its final GDS. The flow bench (`signoff sim
signoff/akerin.toml flow`) runs the same script in its own run folder and prints the figures of rows
flow_routed and flow_slack.

| file | what |
|---|---|
| `flow/config.mk` | sources (package first, slang front end), corners, floorplan and repair settings |
| `flow/akerin_ctrl.sdc` | clocks, crossings, port budgets and derate, in ps and fF |
| `flow/post_cts.tcl` | timing repair after the clock tree, with the SDC read again |
| `flow/final_report.tcl` | worst setup and hold slack at each corner, antenna and unrouted nets, power at 312.5 MHz, in reports/asap7/akerin_ctrl/base/6_akerin.rpt |
| `flow/run.sh` | the steps synth, floorplan, place, cts, route and finish, in an emptied work folder |
| `flow/plot_layout.py` | doc/plots/logic_layout.png from 6_final.gds |
| `benches/flow.py` | the flow bench |

### Corners and margins

Synthesis maps at the slow corner (CORNER = WC). From the floorplan on, every step times two corners,
slow (the kit's SS views, 0.63 V, 100 °C) and fast (FF views, 0.77 V, 0 °C). The SDC derates every cell
and net delay, data and clock, by 0.95 early and 1.05 late, so every report after synthesis carries
the derate. Hold is repaired to a margin of 20 ps (HOLD_SLACK_MARGIN).

### Clocks and crossings

| clock | pin | period | reason |
|---|---|---|---|
| ref | clk_ref | 3200 ps | 312.5 MHz |
| fb | clk_fb | 1263 ps | 12 ring cycles at 9.50055 GHz, the highest f_high_ghz of the vco bench at the five corners (ff_cold, CI run on c90d4cc), rounded down |

The crossings report (doc/crossings.md) reads up to 9.849 GHz at a crossing (ss_cold_rc_low), which
would make the period 1218 ps. The fb domain's own paths keep 0.705 ns of setup slack at the slow
corner, so that period is met as well.

The two clocks are asynchronous groups. The groups are declared with -allow_paths, so that every
crossing stays timed and must carry its own bound, and a crossing missing from the list below would
be timed against the clocks' nearest edges and show as a violation. Each bound is a set_max_delay
with -ignore_clock_latency, and the hold check of each crossing is removed.

| crossing | bound |
|---|---|
| ref to the first stages of the fb synchronisers (search window, lock boundary toggle, Gray count, pump enable, release) | 1263 ps |
| fb to the first stages of the ref synchronisers (the two acknowledges, the trip) | 1263 ps |
| ref (rst_ref_n and en) to the reset pins of u_rst_fb | 1263 ps |
| the held counts (cnt of the band search, held of the lock detector) to ref | 3200 ps |
| the trip to lor, pump_en and locked | 1263 ps, the 500 ps output budget included |
| rst_n to u_rst_ref | 3200 ps |

One fb period also keeps the three bits of the Gray count within a ref period of each other. The held
counts are still for two ref cycles before they are read, so a ref period bounds them. In the final
layout every path between the clocks ends under one of these bounds (9 endpoints from ref to fb, 24
from fb to ref), and none has a hold check.

The bus inputs (we, addr, wdata) arrive 1600 ps after ref at most, and every output has a 500 ps budget
and a 2 fF load. The budgets count from ref's mean arrival at the registers (at_mean_arrival of
/opt/signoff/sdc.tcl). The flow's own repair after the tree is therefore skipped
(SKIP_CTS_REPAIR_TIMING = 1), and flow/post_cts.tcl reads the SDC again with the tree built before it
repairs. The flow unsets SDC_FILE by then, so config.mk passes the path as AKERIN_SDC.

### Results

Every figure is from the flow bench (`signoff sim signoff/akerin.toml flow`) on c1bc5be. `make flow`
on cf55451 gave the same figures in 10.3 minutes (15.0 CPU-minutes). The worst setup path at the slow
corner is the trip to the locked pin, and the worst hold path is at the fast corner, at the repair's
20 ps margin.

| figure | value |
|---|---|
| standard cells, fillers left out (162 tap and 222 tie cells among them) | 1840 |
| their area | 217.6 µm² |
| die | 24.0 µm × 24.0 µm, 45 % of the core placed |
| worst setup slack, slow / fast | 0.548 / 0.668 ns |
| worst hold slack, slow / fast | 0.050 / 0.020 ns |
| DRC violations, antenna violations, unrouted nets | 0, 0, 0 |
| power at 312.5 MHz, slow / fast | 244 / 387 µW |
| bench time | 8.7 min of wall time, 13.0 CPU-minutes, with a load average of 8 to 10 on the machine |

The power is OpenSTA's estimate with both clocks at 3200 ps, as in lock, and its default activity (0.1
of the clock rate at the inputs, propagated through the logic). No simulated activity is used.

![akerin_ctrl routed on ASAP7](plots/logic_layout.png)

The plot shows M1 (blue), M2 (red), M3 (green), M4 (orange), M5 (purple) and M6 (grey). The M5 and M6
straps and the bands across the rows are the kit's power grid.

The fourth fault, tests/faults/flow_fb_period_undivided.patch, gives fb the ring's period without the
ratio of 12 (105 ps). The flow bench on the patched tree ends with flow.slack_ns = -0.594 ns (setup at
the slow corner), so row flow_slack is missed, in 13.1 minutes.

### Notes

- The kit's FF views give the XOR and XNOR cells a non-unate arc from each input that the SS views
  lack. OpenSTA warns for each (STA-1111) and times those cells on the unate arcs both views have.
- The flow ties the SETN pin of every flop to a tie cell of its own, hence the 222 tie cells.
