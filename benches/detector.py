"""Akerin detector bench: static phase error over mismatch seeds."""

import importlib.util
import pathlib
import sys
import time
from typing import NamedTuple

import numpy as np

sys.path.insert(0, ".")
from akerin import measure as ms  # noqa: E402
from akerin import pumpchar, spice  # noqa: E402

DECK = pathlib.Path(__file__).with_name("detector.sp")
START_DECK = pathlib.Path(__file__).with_name("detector_start.sp")

# the loop bench's reader of ngspice's node files (wrnodev)
_spec = importlib.util.spec_from_file_location("loop_bench", pathlib.Path(__file__).with_name("loop.py"))
loop_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop_bench)

N_SEEDS = 30
SEED0 = 7100
CODE = 3
# The lowest and highest codes the registers accept, at the hot corners, where the off columns leak
# most. Each runs at every level, one cycle at zero offset against code 3's slope at the same level.
EXTRA_CODES = {"ff_hot": (2, 5), "ss_hot": (2, 5)}
TREF = 3.2e-9
VMID_RATIO = 0.465
LEAD = 0.4e-9         # a cycle's charge window opens this long before its ref edge
# Every run is one cycle from its own operating point, with pump_en high and the code and vctrl at
# their lock values. Its window opens T_OPEN after t = 0.
T_OPEN = 0.6e-9
# Code 3 runs zero offset first and then SIDE_S on the side where its charge crosses zero. The two
# cycles are the two of the three at -10, 0 and +10 ps that bracket the zero.
SIDE_S = 10e-12
MIN_SLOPE_A = 5e-6     # charge per offset under this means the pump or its bias is not running
# The current's offset from its value at t = 0 over the last third before the window, held over the
# window, may move the zero-charge offset by at most this much.
LEAD_SETTLE_S = 0.1e-12
# Keep the seeds at 50 ps: at 200 ps seed 7122 stalled on node en at ss_cold and ff_cold, and at
# 100 ps seed 7107 at ff_hot, at the first clock edge of its cycle at 0.20 V on the VCO at 66 I_u.
MAX_STEP_S = 50e-12
# reltol of the operating point and the first 0.3 ns, after which a cycle continues at CYCLE_RELTOL.
# Where the off columns are held, 4 of 90 settling runs failed at 3e-5 (ss_cold and ff_cold). Those
# operating points solve at 1e-4, and the cycles there start from a settled state that leaves Newton
# nothing to correct.
OP_RELTOL = 3e-5
HELD_OP_RELTOL = 1e-4
# I_u must lie in this range at t = 0 (4 uA at tt): a beta multiplier in its zero-current state gives nA.
IU_RANGE_A = (2e-6, 8e-6)
SETTLE_V = 2e-3       # iu_cp's window means may differ by this much over a seed's runs

# The nominal power-up gives every run's operating point its starting guess. Hold falls once the bias
# runs, pump_en rises once vmid has returned, and a warm-up cycle follows. Each level then runs one
# cycle at zero offset, and its state is read one period after that cycle's window opened, where a
# seed's window opens. vctrl steps to the next level 0.5 ns later, 30 ns ahead of the next window,
# because the replica loop settles through Crx for up to 28 ns.
START_HOLD_S = 100e-9
START_PUMP_S = 150e-9
START_STATES_S = (160e-9, 195e-9, 230e-9)
START_SAMPLE_S = 5e-9
STEP_AFTER_S = 0.5e-9
# The operating point holds the detector's latches, the parked ring and the nodes that the VCO's disable
# and band inverters drive, and solves everything else with the seed's own mismatch. The held nodes are
# released at t = 0. The latches keep the nominal power-up's voltages after a cycle, as in lock.
HELD_BLOCKS = ("xpfd",)
HELD_VCO = tuple(f"xvco.{n}{k}" for n in ("r", "sp", "sn") for k in range(1, 6)) + (
    "xvco.ckb", "xvco.enb", "xvco.pd", "xvco.bk0", "xvco.bk1", "xvco.bk2")
HELD_NETS = ("ref", "fb", "up", "upb", "dn", "dnb", "ck")
# Newton does not solve the inner nodes of the pump's off columns at -40 C, and with them held it did
# not converge for 2 of 90 cycles while the VCO's amplifier was solved (seed 7116 at ss_cold and 7124 at
# ff_cold, 0.45 V). There the operating point holds these nodes and the whole VCO,
# and a clock-free run of SETTLE_S with a SETTLE_STEP_S ceiling first settles every node but the
# latches with the seed's own mismatch. The cycles hold those nodes at its end and take the rest from
# it as their guess. Held at the nominal voltages instead, the off columns' release reaches vctrl for
# several ns (up to 6 aC a window at ss_cold and ff_cold, 0.5 ps). They settle over hundreds of ns:
# after 20, 100 and 300 ns the current into vctrl still moves by -0.28, -0.03 and +0.004 nA (seed 7100
# at ss_cold, vmid).
SETTLE_BELOW_C = 0.0
SETTLE_S = 300e-9
SETTLE_STEP_S = 10e-9
# The settling run takes gear at trtol 1 and stays at its operating point's reltol throughout. Seed 7122
# at ss_cold stalled on node en a few ns after the held nodes' release with trap (at trtol 7 or 1, and
# at a 1 ns ceiling) and with gear that loosens to 3e-4 or keeps trtol 7; with these it runs through.
SETTLE_TRTOL = 1
CYCLE_RELTOL = 3e-4    # a cycle's reltol after its first 0.3 ns


def levels(vdd):
    """The lock control range's ends and vmid."""
    return (0.20, VMID_RATIO * vdd, 0.45)


def extra_at(corner):
    """The codes besides code 3 that this corner runs at every level."""
    return tuple(EXTRA_CODES.get(corner, ()))


def blocks(extra=()):
    """(code, level index) of every block the bench judges, code 3's first."""
    return [(CODE, lv) for lv in range(3)] + [(c, lv) for lv in range(3) for c in extra]


def plan(offset):
    """The ref edge, the fb edge, the charge window (t0, t1) and the end of one run."""
    edge = T_OPEN + LEAD
    return edge, edge + offset, (T_OPEN, T_OPEN + TREF), T_OPEN + TREF + 50e-12


def start_plan():
    """The nominal power-up's clock edges (the warm-up cycle's first), level steps and end."""
    edges = [START_STATES_S[0] - 2 * TREF + LEAD] + [t - TREF + LEAD for t in START_STATES_S]
    steps = [t + STEP_AFTER_S for t in START_STATES_S[:-1]]
    return edges, steps, START_STATES_S[-1]


def start_include(header, vdd):
    """The power-up's include: header, the nominal cells, parameters and the clock sources."""
    edges, steps, t_end = start_plan()
    lv = levels(vdd)
    params = {
        "thold": START_HOLD_S, "tpump": START_PUMP_S, "tend": t_end, "tsample": START_SAMPLE_S,
        "maxstep": MAX_STEP_S, "tstep2": steps[0], "tstep3": steps[1],
        "level1": lv[0], "level2": lv[1], "level3": lv[2],
        "icp2": (CODE >> 2) & 1, "icp1": (CODE >> 1) & 1, "icp0": CODE & 1,
    }
    lines = [f".include {header}", ".include cells.sp"]
    lines += [f".param {k}={v:.6g}" for k, v in params.items()]
    lines.append(pumpchar.clock_source("Vrs", "rs", edges, TREF, vdd))
    lines.append(pumpchar.clock_source("Vfs", "fs", edges, TREF, vdd))
    return "\n".join(lines) + "\n"


def row_state(tab, k):
    """Every node's voltage in row k of a table that ngspice wrote with all vectors (internal device
    nodes and currents left out)."""
    return {(name[2:-1] if name.startswith("v(") else name): float(values[k]) for name, values in tab.items()
            if name != "time" and "#" not in name and not name.startswith("i(")}


def start_states(tab):
    """Every node's voltage at each level's state time."""
    t = np.asarray(tab["time"], dtype=float)
    states = []
    for ts in START_STATES_S:
        k = np.flatnonzero(np.abs(t - ts) < 1e-3 * START_SAMPLE_S)
        if k.size != 1:
            raise spice.SimError(f"the power-up's state has no row at {ts * 1e9:.1f} ns")
        states.append(row_state(tab, k[0]))
    missing = [n for n in ("vbn", "vmid", "vctrl", "iu_cp", "xbias.gf", "xcp.rx", "xcp.vpb", "xvco.r1",
                           "xcp.sr0_1", "xcp.sr4_1") if n not in states[0]]
    if missing:
        raise spice.SimError(f"the power-up's state has no node {', '.join(missing)}")
    return states


def off_columns(code):
    """The pump's columns that the code leaves off (column 0 is always on, icp0 adds 1, icp1 2 and 3,
    icp2 4 to 7)."""
    on = {0}
    on |= {1} if code & 1 else set()
    on |= {2, 3} if code & 2 else set()
    on |= set(range(4, 8)) if code & 4 else set()
    return [k for k in range(8) if k not in on]


def code_state(state, code, vdd):
    """The nominal state at code 3 moved to another code.

    Each column that the code turns on takes column 0's inner nodes, each one it turns off column 4's
    (off at code 3), and each changed bit's code net, inverter and gate lines their driven levels.
    """
    out = dict(state)
    off, off3 = set(off_columns(code)), set(off_columns(CODE))
    for k in off ^ off3:
        src = 4 if k in off else 0
        for side in ("sr", "sk"):
            for j in (1, 2, 3):
                out[f"xcp.{side}{k}_{j}"] = state[f"xcp.{side}{src}_{j}"]
    for b in range(3):
        if (code ^ CODE) >> b & 1:
            on = (code >> b) & 1
            out[f"c{b}s"] = out[f"icp{b}"] = vdd * on
            out[f"xcp.icb{b}"] = vdd * (1 - on)
            out[f"xcp.gp{b}"] = state["xcp.vpb"] if on else vdd
            out[f"xcp.gn{b}"] = state["iu_cp"] if on else 0.0
    return out


def settles(temp):
    """Whether a corner at this temperature (C) holds the off columns and settles them first."""
    return temp < SETTLE_BELOW_C


def off_inner(code):
    """The inner nodes of the pump's columns that the code leaves off."""
    return {f"xcp.{side}{k}_{j}" for k in off_columns(code) for side in ("sr", "sk") for j in (1, 2, 3)}


def held(node, code=CODE, hold_off=False):
    """Whether the operating point holds this node. Where it holds the off columns it holds the whole
    VCO too."""
    return (node.split(".")[0] in HELD_BLOCKS or node in HELD_VCO or node in HELD_NETS
            or (hold_off and (node in off_inner(code) or node.startswith("xvco."))))


def settled_state(state, settled, code=CODE):
    """The guess with every node at a settling run's final voltage but the detector's latches."""
    nodes = {n for n in state if n.split(".")[0] not in HELD_BLOCKS}
    missing = sorted(n for n in nodes if n in state and n not in settled)
    if missing:
        raise spice.SimError(f"the settling run's state has no node {', '.join(missing)}")
    return {n: settled[n] if n in nodes else v for n, v in state.items()}


def with_solved(state, solved, code=CODE, hold_off=False):
    """The guess with every node that the operating point solves taken from solved, where it has it."""
    return {n: solved[n] if n in solved and not held(n, code, hold_off) else v for n, v in state.items()}


def guess_lines(state, code=CODE, hold_off=False):
    """.ic lines for the held nodes, .nodeset lines for every other node; vctrl and C1's node are left
    to their sources."""
    free = {n: v for n, v in state.items() if n not in ("vctrl", "xlpf.nz")}
    hold = {n for n in free if held(n, code, hold_off)}
    lines = [f".nodeset v({n})={v:.6g}" for n, v in sorted(free.items()) if n not in hold]
    lines += [f".ic v({n})={v:.6g}" for n, v in sorted(free.items()) if n in hold]
    return lines


def case_include(header, vdd, level, code, offset, state=None, hold_off=False):
    """One run's include: header, the seed's cells, parameters, the clock sources and the guess.

    offset None makes the clock-free settling run.
    """
    ref, fb, _, t_end = plan(offset or 0.0)
    params = {"tend": t_end, "maxstep": MAX_STEP_S}
    if offset is None:
        params.update(tend=SETTLE_S, maxstep=SETTLE_STEP_S)
    params.update(level=level, icp2=(code >> 2) & 1, icp1=(code >> 1) & 1, icp0=code & 1)
    lines = [f".include {header}", ".include cells.sp"]
    lines += [f".param {k}={v:.6g}" for k, v in params.items()]
    lines.append(f".options reltol={HELD_OP_RELTOL if hold_off else OP_RELTOL:.6g}")
    if offset is None:
        lines.append(f".options method=gear maxord=2 trtol={SETTLE_TRTOL:g}")
        lines.append(f".csparam reltol_run={HELD_OP_RELTOL:.6g}")
        lines += [f"Vrs rs 0 {vdd:.6g}", f"Vfs fs 0 {vdd:.6g}"]
    else:
        lines.append(".options method=trap")
        lines.append(f".csparam reltol_run={CYCLE_RELTOL:.6g}")
        lines.append(pumpchar.clock_source("Vrs", "rs", [ref], TREF, vdd))
        lines.append(pumpchar.clock_source("Vfs", "fs", [fb], TREF, vdd))
    lines += guess_lines(state, code, hold_off) if state else []
    return "\n".join(lines) + "\n"


def check_filter(net_text):
    """The deck holds akerin_lpf's C1 node by name (nz): fail when the filter has no such node."""
    low = net_text.lower()
    a = low.find(".subckt akerin_lpf")
    if a < 0:
        raise spice.SimError("the cell netlist has no akerin_lpf")
    body = low[a:low.find(".ends", a)]
    if " nz " not in body.replace("\n", " "):
        raise spice.SimError("akerin_lpf has no node nz (C1's node), which the deck holds at the level")


def side_offset(q0):
    """The second offset of code 3: toward the zero of a charge that rises with the offset."""
    if not np.isfinite(q0):
        raise ValueError(f"the charge at zero offset is not finite: {q0}")
    return -SIDE_S if q0 > 0 else SIDE_S


def lock_offset(q0, q_side, side):
    """(zero-charge offset in s, whether it lies between the two offsets, slope in A) of code 3."""
    x, inside = pumpchar.zero_offset([0.0, side], [q0, q_side], MIN_SLOPE_A)
    return x, inside, (q_side - q0) / side


def extra_offset(q, slope, code):
    """(zero-charge offset in s, whether it lies within SIDE_S) of a code's zero-offset cycle: its charge
    over code 3's slope at the same level, scaled by the code's current ((code + 1) units against 4)."""
    if not (np.isfinite(q) and np.isfinite(slope)) or slope < MIN_SLOPE_A:
        raise ValueError(f"code {code} needs a finite charge and code {CODE}'s slope of at least "
                         f"{MIN_SLOPE_A * 1e6:.0f} uA, have {q} C and {slope} A")
    x = -q / (slope * (code + 1) / (CODE + 1))
    return x, abs(x) <= SIDE_S


def lead_charge(t, i):
    """The charge (C) of the current's offset from its value at t = 0, averaged over the last third
    before the window and held over the window."""
    h = T_OPEN / 3
    mean = pumpchar.cycle_charges(t, i, [(T_OPEN - h, T_OPEN)])[0] / h
    return (mean - float(i[0])) * TREF


def check_lead(charge, slope, where):
    """Fail when a lead's charge could move an offset by more than LEAD_SETTLE_S; returns that (s)."""
    error = abs(charge / slope)
    if error > LEAD_SETTLE_S:
        raise ValueError(f"the start had not settled {where}: it could move the offset by "
                         f"{error * 1e12:.3f} ps (at most {LEAD_SETTLE_S * 1e12:.2f} ps)")
    return error


def check_bias(i_u, where):
    """Fail unless I_u (A) lies in IU_RANGE_A: the bias block is in its working state."""
    lo, hi = IU_RANGE_A
    if not lo <= i_u <= hi:
        raise ValueError(f"the bias is not running {where}: I_u is {i_u * 1e6:.3f} uA "
                         f"(expected {lo * 1e6:.0f} to {hi * 1e6:.0f} uA)")
    return i_u


def check_start(t, i_u):
    """Fail unless the run's first point is its operating point with the bias block working.

    The beta multiplier also solves with no current. Returns I_u (A) at t = 0.
    """
    t = np.asarray(t, dtype=float)
    i_u = np.asarray(i_u, dtype=float)
    if t.ndim != 1 or t.size < 1 or i_u.shape != t.shape:
        raise ValueError("I_u must be a 1-D array as long as the time axis")
    if t[0] != 0.0:
        raise ValueError(f"the run's first point is at {t[0]:.3e} s, not at the operating point")
    return check_bias(float(i_u[0]), "at the operating point")


def check_settled(means):
    """Fail when iu_cp's mean over one of a seed's windows differs from another's by more than SETTLE_V.

    A bias that solved to another state in one run gives a pump current that differs from the other
    runs', so the offsets would be wrong without any other sign. Returns the span (V).
    """
    v = np.asarray(means, dtype=float)
    if v.ndim != 1 or v.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("iu_cp needs a finite mean for each of at least two windows")
    span = float(np.max(v) - np.min(v))
    if span > SETTLE_V:
        raise ValueError(f"the bias differs between runs: iu_cp moves {span * 1e3:.1f} mV over the "
                         f"windows (at most {SETTLE_V * 1e3:.1f} mV)")
    return span


def summary(spe, n_blocks=3):
    """(mean, sigma, |mean| + 3 sigma) in ps for each block of an (n_seeds, n_blocks) array of offsets (s)."""
    a = np.asarray(spe, dtype=float) * 1e12
    if a.ndim != 2 or a.shape[1] != n_blocks or a.shape[0] < 2:
        raise ValueError(f"need an (n_seeds >= 2, {n_blocks}) array, have shape {a.shape}")
    return [(float(np.mean(a[:, j])), float(np.std(a[:, j], ddof=1)), ms.abs_mean_plus_k_sigma(a[:, j], 3.0))
            for j in range(n_blocks)]


class Run(NamedTuple):
    """What the bench reads from one cycle's run."""
    q: float        # charge into vctrl over the window (C)
    lead: float     # lead_charge (C)
    iu_cp: float    # iu_cp's window mean (V)
    i_u: float      # I_u at t = 0 (A)
    vmid: float     # vmid at t = 0 (V)
    points: int
    solved: dict    # every node's voltage after the operating point


def simulate(deck, name, include, cells):
    """One run from its operating point: its folder and its table, the bias checked at t = 0."""
    folder, log = spice.run(deck, name, allow=(spice.SINGULAR_AT_OP,),
                            inputs={"case.inc": include, "cells.sp": cells})
    spice.check_op_log(log)
    tab = spice.read_table(folder / "charge.tsv", ["time", "i(Vforce)", "v(iu_cp)", "i(Viu)", "v(vmid)"])
    check_start(tab["time"], tab["i(Viu)"])
    return folder, tab


def run_cycle(deck, name, include, cells):
    """One cycle's run."""
    folder, tab = simulate(deck, name, include, cells)
    t, i = tab["time"], tab["i(Vforce)"]
    window = [plan(0.0)[2]]
    return Run(float(pumpchar.cycle_charges(t, i, window)[0]), lead_charge(t, i),
               float(pumpchar.cycle_charges(t, tab["v(iu_cp)"], window)[0]) / TREF,
               float(tab["i(Viu)"][0]), float(tab["v(vmid)"][0]), int(t.size),
               loop_bench.read_state(folder / "op.ic"))


def run_settle(deck, name, include, cells):
    """One settling run: every node's voltage at its end."""
    folder, tab = simulate(deck, name, include, cells)
    if abs(tab["time"][-1] - SETTLE_S) > 1e-3 * SETTLE_S:
        raise spice.SimError(f"{name}: the settling run ends at {tab['time'][-1]:.3e} s, not {SETTLE_S:.3e} s")
    return loop_bench.read_state(folder / "end.ic")


def run_seed(seed, cells, deck, header, vdd, guess, extra=(), settle=False):
    """Every block's (zero-charge offset in s, inside) of one seed, and a line on its runs."""
    lv = levels(vdd)
    res, done, leads, n_settle = {}, [], [], 0

    def cycle(code, j, offset, state):
        include = case_include(header, vdd, lv[j], code, offset, state, settle)
        name = f"detector-seed{seed}/code{code}-level{j + 1}{offset * 1e12:+.0f}ps"
        done.append(run_cycle(deck, name, include, cells))
        return done[-1]

    # Bracket code 3's zero with two cycles, then each extra code's at zero offset. The runs after a
    # level's first take its solved nodes as their guess, so that a seed's operating point that needs
    # gmin stepping needs it once a level.
    for j in range(3):
        slope, solved = None, None
        for code in (CODE, *extra):
            state = guess[code, j]
            if settle:
                name = f"detector-seed{seed}/code{code}-level{j + 1}-settle"
                include = case_include(header, vdd, lv[j], code, None, state, True)
                state = settled_state(state, run_settle(deck, name, include, cells), code)
                n_settle += 1
            if solved:
                state = with_solved(state, code_state(solved, code, vdd), code, settle)
            first = cycle(code, j, 0.0, state)
            if code == CODE:
                solved = first.solved
                side = side_offset(first.q)
                second = cycle(code, j, side, with_solved(state, solved, code, settle))
                x, inside, slope = lock_offset(first.q, second.q, side)
                cycles = (first, second)
            else:
                x, inside = extra_offset(first.q, slope, code)
                cycles = (first,)
            res[code, j] = (x, inside)
            scaled = slope * (code + 1) / (CODE + 1)
            leads += [check_lead(c.lead, scaled, f"at {lv[j]:.3f} V, code {code}") for c in cycles]
    span = check_settled([r.iu_cp for r in done])
    note = (f"I_u {min(r.i_u for r in done) * 1e6:.3f} to {max(r.i_u for r in done) * 1e6:.3f} uA and vmid "
            f"{min(r.vmid for r in done):.4f} to {max(r.vmid for r in done):.4f} V at the starts, iu_cp within "
            f"{span * 1e3:.2f} mV, leads within {max(leads) * 1e12:.3f} ps, {len(done)} cycles, "
            f"{sum(r.points for r in done)} points" + (f", {n_settle} settling runs" if settle else ""))
    return res, note


def main():
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    corner = spice.corner_param("corner", "corner")
    settle = settles(float(spice.corner_param("temp")))
    net_text = open(netlist).read()
    check_filter(net_text)
    deck = DECK.read_text()
    lv = levels(vdd)
    extra = extra_at(corner)
    runs = blocks(extra)
    print(f"# detector: {N_SEEDS} seeds, levels {lv[0]:.3f} {lv[1]:.3f} {lv[2]:.3f} V, "
          f"{', '.join(f'code {c} at {lv[j]:.3f} V' for c, j in runs)}, off columns "
          f"{'held and settled first' if settle else 'solved'}", flush=True)

    # Power up the nominal cells once for every run's starting guess
    t0 = time.time()
    folder, _ = spice.run(START_DECK.read_text(), "detector-start",
                          inputs={"start.inc": start_include(header, vdd), "cells.sp": net_text})
    start = spice.read_table(folder / "start.tsv", ["time", "i(Viu)", "v(vmid)"])
    i_nominal = check_bias(float(start["i(Viu)"][-1]), "at the end of the nominal power-up")
    states = start_states(spice.read_table(folder / "state.tsv"))
    guess = {(code, j): code_state(states[j], code, vdd) for code, j in runs}
    print(f"# nominal power-up: I_u {i_nominal * 1e6:.3f} uA, vmid {start['v(vmid)'][-1]:.4f} V, "
          f"{len(states[0])} nodes, {time.time() - t0:.0f} s", flush=True)

    # Run every seed's cycles, each from its own operating point
    spe = []
    for s in range(N_SEEDS):
        t0 = time.time()
        seed = SEED0 + s
        cells, n = pumpchar.with_mismatch(net_text, np.random.default_rng(seed))
        res, note = run_seed(seed, cells, deck, header, vdd, guess, extra, settle)
        spe.append([res[b][0] for b in runs])
        outside = [f"code {c} at {lv[j]:.3f} V" for c, j in runs if not res[c, j][1]]
        note += f"; outside the offsets run: {', '.join(outside)}" if outside else ""
        text = " ".join(f"{res[b][0] * 1e12:+7.2f}" for b in runs)
        print(f"# seed {seed}: {text} ps ({n} instances, {note}, {time.time() - t0:.0f} s)", flush=True)
    for (code, j), (mean, sigma, worst) in zip(runs, summary(spe, len(runs))):
        src = f"schematic, {N_SEEDS} seeds {SEED0}..{SEED0 + N_SEEDS - 1} of 12 mV delvtrand, code {code}, {corner}"
        print(f"# code {code}, vctrl = {lv[j]:.3f} V", flush=True)
        spice.figure("mean_ps", mean, src)
        spice.figure("sigma_ps", sigma, src)
        spice.figure("spe_ps", worst, src)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "detector")
