# Akerin bring-up driver

The driver brings the PLL up, moves it between ratios and recovers it from a lost reference or a lost
lock, through the 16-bit register bus of akerin_ctrl. It is plain C++17 with no dependency beyond the
standard library. To port it, you supply the three calls of `akerin::Bus` (akerin_bus.h) for your bus and
build `akerin_pll.cpp` with your firmware. The logic bench runs the same code against the logic and the
loop model, so every routine below has run.

## Porting

| call | what your port does |
|---|---|
| `read16(addr)` | one bus read of the register at `addr` (0x0 to 0x7) |
| `write16(addr, value)` | one bus write |
| `wait_ref_cycles(n)` | waits at least n cycles of the 312.5 MHz reference |

The timeouts in `akerin::Timing` are counted in reference cycles, including one cycle for each access.
If your bus is slower, each access still counts as one cycle, so the timeouts last longer than stated.
Note that the reference-clocked bus freezes while the reference is missing. A port whose processor runs
on another clock will still read STATUS and EVENTS through the gap, and lor tells it why nothing moves.

## Routines

| routine | what it does | result |
|---|---|---|
| `check_id()` | reads ID | true when it reads 0xA4E1 |
| `status()` | reads STATUS and decodes every field | `Status` |
| `take_events()` | reads EVENTS and clears the bits it read | the bits that were set |
| `wait_lock()` | polls STATUS every 8 cycles until locked with the output on the VCO | `locked`, `cal_fail`, `lost_reference` or `timeout` |
| `power_up(n, pump)` | stops, writes RATIO and ICP_LO/ICP_HI, clears EVENTS, runs with the search, waits for lock | as `wait_lock`; `refused` for N outside 12..16 |
| `change_ratio(n)` | writes RATIO while running, waits for the bypass, then for lock | as `wait_lock` |
| `research()` | starts a new band search at the current N, running the PLL if it was stopped, and waits for lock | as `wait_lock` |
| `override_band(b)` | runs in band b without the search (auto_cal = 0) | |
| `release_override()` | runs with the search again | |
| `stop()` | stops the PLL; the output goes to bypass | |
| `recover(events)` | after a loss of reference, waits for lor to clear, then for lock | as `wait_lock` |

## Bring-up

With reset values alone the PLL searches and locks at N = 16, so at 5 GHz you need no write at all:
call `wait_lock()` and check the result. For any other ratio, call `power_up(n)`. It stops the PLL first,
so that the search runs once at the new ratio.

A `cal_fail` result means that no band reaches the target inside the lock control range. The part
can't run at that ratio. Call `stop()` and report the failure.

## Events

EVENTS holds a sticky bit for each loss of lock, loss of reference, failed search and lock. Poll it
with `take_events()` as often as your link tolerates a late reaction. The logic reacts to every event
on its own: after a loss of lock it returns the output to the reference and searches again, and after
a loss of reference it holds the band and the output while the reference is away, then searches again once it returns and locks.
The driver only has to wait for it with `recover()`.

## Building

`make sw` builds the driver as `build/sw/libakerin_sw.a` and its host test; `make sw-test` runs the
test against a register model of the logic. `make sw-cosim` builds `build/sw/akerin_ctrl_cosim.so`,
akerin_ctrl with a reference-clocked bus master whose cycles come from this driver through one DPI call
a reference cycle (rtl/akerin_ctrl_cosim.sv). The driver runs on its own thread there, but the thread
and the simulator hand control to each other on every cycle, so they never run at the same time and a
run repeats exactly. The library's scenario is chosen by the environment variable AKERIN_SW_SCENARIO,
and its log is written to AKERIN_SW_LOG (akerin_scenarios.cpp lists the scenarios).

The library is built by the rule in sw.mk rather than by ngspice's `vlnggen` script, because that script
links only Verilator's objects and ngspice's shim into the library and so leaves the DPI driver out.
The rule does what the script does (Verilate with the prefix Vlng, write the port tables that the shim
includes, compile ngspice's installed shim with the model) and links the driver in as well.
