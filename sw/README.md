# Akerin bring-up driver

The driver brings the PLL up for you, moves it between ratios and recovers it from a lost reference or
a lost lock, through the 16-bit register bus of akerin_ctrl. It is plain C++17 with no dependency
beyond the standard library. To port it, you supply the calls of `akerin::Bus` (akerin_bus.h) for your
bus and your host's timer, and build `akerin_pll.cpp` with your firmware. The logic bench runs every
routine below against the logic and the loop model.

## Bring-up

With reset values alone the PLL searches and locks at N = 16, so at 5 GHz you need no write at all.
Call `check_id()`, then `wait_lock()`, and check the result. For any other ratio, or other pump codes,
call `power_up(n, pump)`. It stops the PLL first, so that the search runs once at the new ratio.

Then poll `take_events()` as often as your link tolerates a late reaction, and pass what it returns to
`recover(events)`. The logic reacts to a loss of lock or of reference on its own. After a loss of lock
it returns the output to the reference and searches again. After a loss of reference it holds the band
and the output while the reference is away, then searches again once it returns and locks. The driver
only has to wait for it, which `recover()` does. A part parked with cal_fail, acq_timeout or unstable
stays parked through a loss of reference, and `recover()` then returns that flag.

## Routines

| routine | what it does | result |
|---|---|---|
| `check_id()` | reads ID | true when it reads 0xA4E1 |
| `status()` | reads STATUS and decodes every field | `Status`, with `answered` false when the bus did not answer |
| `take_events()` | reads EVENTS and clears the bits it read | the bits that were set, plus `NO_REFERENCE` when the bus did not answer or the lor pin is high |
| `wait_lock()` | polls STATUS until locked with the output on the VCO | `locked`, `cal_fail`, `unstable`, `acq_timeout`, `lost_reference` or `timeout` |
| `power_up(n, pump)` | stops, and once the ring has stopped writes RATIO, ICP_LO and ICP_HI, clears EVENTS, runs with the search and waits for lock | as `wait_lock()`, or `refused` before any write for N outside 12..16 or a pump code outside 2..5, or `timeout` when the stop did not end |
| `change_ratio(n)` | writes RATIO while running, waits for the bypass and then for lock. The current N writes nothing and returns as `wait_lock()` does, at once on a locked part | as `wait_lock()`, or `refused` for N outside 12..16 |
| `research()` | starts a new band search at the current N, running the PLL if it was stopped, and waits for lock | as `wait_lock()` |
| `override_band(b)` | runs in band b without the search (auto_cal = 0) | false when the bus did not answer |
| `release_override()` | runs with the search again | false when the bus did not answer |
| `stop()` | writes run = 0 and waits for STATUS to read OFF. The output goes to bypass at once and the ring stops 8 reference cycles later | false when the bus did not answer or the stop did not end within `Timing::stop_ns` |
| `recover(events)` | after a loss of reference, waits for the bus to answer and for lor to clear, then for lock. Otherwise it waits for lock | as `wait_lock()` |

A `cal_fail` result means that no band reaches the target inside the lock control range, so the part
can't run at that ratio. Call `stop()` and report the failure. An `acq_timeout` result means that the
loop did not lock within the logic's acquisition time-out, and `unstable` that it lost lock twice in the
same band. In both cases the output stays on the reference. You can try `research()` once, and stop the
part if the result repeats.

## Events

EVENTS holds a sticky bit for each loss of lock, loss of reference, failed search, lock, unstable loop
and acquisition time-out. `take_events()` returns those bits and clears them.

While the reference is missing, `take_events()` returns `NO_REFERENCE`, from the lor pin or from the
bus time-out. The first reads after the reference returns can show the logic's state from before the
loss for two reference cycles, so `recover()` waits out lor's own hold before it trusts STATUS.

## Porting

| call | what your port does |
|---|---|
| `read16(addr, value, timeout_ns)` | one bus read of the register at `addr` (0x0 to 0x7), false when it has not completed within `timeout_ns` |
| `write16(addr, value, timeout_ns)` | one bus write, with the same time-out |
| `now_ns()` | reads the host's own timer, in ns |
| `wait_ns(ns)` | waits at least ns on that timer |
| `lor_pin_wired()`, `lor_pin()` | true and the pin's level, where you wire the lor pin to a host input. The defaults read as not wired |

The register bus is synchronous to the reference, so an access can't complete while the reference is
missing. Every wait and time-out of the driver is counted on the host timer, which keeps running. An
access that does not complete within `Timing::bus_ns` (100 ns) tells the driver that the reference is
missing, so your bus bridge must give up an access after its time-out. Note that a write given up that
way may still take effect when the reference returns. With the lor pin wired, the driver sees the loss
about 20 ns after the last reference edge instead of at the end of an access's time-out.

| `Timing` field | default | what it bounds |
|---|---|---|
| `poll_ns` | 30 ns | the pause between two polls of STATUS |
| `bus_ns` | 100 ns | one access (two reference cycles once presented) |
| `bypass_ns` | 200 ns | the output leaving the ring after a new N or a new search |
| `lock_ns` | 6 µs | `wait_lock()`, because the logic ends every start by itself within 4.5 µs |
| `return_ns` | 100 ns | lor's own hold after the reference returns (about 14 cycles) |
| `reference_ns` | 20 µs | the longest loss of reference that `recover()` waits out |
| `stop_ns` | 200 ns | the end of a stop, 8 reference cycles after the output leaves the ring |

## Building and testing

| target | what it does |
|---|---|
| `make sw` | builds the driver as `build/sw/libakerin_sw.a`, and its host test |
| `make sw-test` | runs the host test against a register model of the logic, stepped on reference edges as the RTL is (the stop's wait, the reset of a loss of lock after a held lock, the return to FAIL after an outage while parked), with accesses that time out while the reference is missing |
| `make sw-cosim` | builds `build/sw/akerin_ctrl_cosim.so`, akerin_ctrl with a reference-clocked bus master whose cycles come from this driver (rtl/akerin_ctrl_cosim.sv) |
| `make sw-cosim-test` | loads that library in a small ngspice deck against a banded digital ring whose band 5 runs at exactly 16 × 312.5 MHz, and runs the power_up_16 scenario. The search must end in band 5 and every lock window must count 32. Both the deck's verdict line and the driver's log must report a pass, because ngspice can exit 0 on a failed deck |

The cosim library has a second clock input, the host's own clock (100 MHz), which runs the driver's
timer and samples the lor pin whether the reference runs or not. The driver runs on its own thread
there, but the thread and the simulator hand control to each other, so they never run at the same time
and a run repeats exactly. Environment variables set up a run.

| variable | default | meaning |
|---|---|---|
| `AKERIN_SW_SCENARIO` | | the driver scenario to run (table below) |
| `AKERIN_SW_LOG` | akerin_sw.log | the file the driver's log is written to |
| `AKERIN_SW_LOR_PIN` | 0 | 1 wires the lor pin to the driver |
| `AKERIN_SW_RATIO` | 12 | the ratio of power_up_n and the new ratio of ratio_change |
| `AKERIN_SW_BAND` | 0 | the band of band_override |
| `AKERIN_SW_WINDOWS` | 110 | the lock windows that hold_lock watches |

The library is built by the rule in sw.mk rather than by ngspice's `vlnggen` script. That script links
only Verilator's objects and ngspice's shim into the library, so it would leave the DPI driver out. The
rule does what the script does (it Verilates with the prefix Vlng, writes the port tables that the shim
includes, and compiles ngspice's installed shim with the model) and links the driver in as well.

## Scenarios

The scenarios in akerin_scenarios.cpp are the cases of the logic bench. The logic page gives the
figures of each.

| scenario (logic bench case) | routines it runs |
|---|---|
| power_up_16 | `check_id`, `wait_lock`, `status`, `take_events` |
| power_up_n (power_up_12) | `check_id`, `power_up` refusing pump codes 1 and 6, then `power_up(12)` |
| cal_fail | `wait_lock` ending in cal_fail, `take_events`, `stop` |
| power_up_16 (short_bands) | as power_up_16, with every band 12 % short of 5 GHz |
| ratio_change | `change_ratio(16)` at once, then `change_ratio(12)` |
| loss_of_lock | `take_events`, `recover` |
| lor_locked | `take_events` through the bus time-out, `recover` |
| lor_search | `wait_lock` ending on the lor pin, `recover` |
| band_override | `stop`, `override_band`, `wait_lock` ending in acq_timeout, `release_override`, `wait_lock` |
| search_from_stop (search_zero_vmid) | `stop`, `research` |
| hold_lock (lock_windows) | `wait_lock`, then `status` over 37 lock windows |
