"""Akerin detector bench: static phase error over mismatch seeds."""

import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, ".")
from akerin import measure as ms  # noqa: E402
from akerin import pumpchar, spice  # noqa: E402

DECK = pathlib.Path(__file__).with_name("detector.sp")
START_DECK = pathlib.Path(__file__).with_name("detector_start.sp")

N_SEEDS = 30
SEED0 = 7100
CODE = 3
# The lowest and highest codes the registers accept, at the hot corners, where the off columns leak
# most: {corner: {level index: ((code, clock-free time after its code step), ...)}}. Each level runs
# code 3 first, then these. The range's ends bound code 3's error at every corner. A code step kicks
# vpb, and the replica loop's recovery reaches vctrl through Crx for up to 21 ns (seed 7102 at ss_hot,
# code 2 to 5; the step to code 5 at 0.20 V at ff_hot needs more than 8 ns too). Both codes run at
# every level, so that each code is judged over the whole lock control range.
EXTRA_CODES = {
    "ff_hot": {0: ((2, 8e-9), (5, 22e-9)), 1: ((2, 8e-9), (5, 22e-9)), 2: ((2, 8e-9), (5, 8e-9))},
    "ss_hot": {lv: ((2, 13e-9), (5, 22e-9)) for lv in range(3)},
}
# A code step is settled when the rest of its decay could move the code's offset by at most this much.
CODE_SETTLE_S = 0.5e-12
CODE_SETTLE_FLOOR_A = 0.02e-9
TREF = 3.2e-9
VMID_RATIO = 0.465
# Every seed's run starts from its own operating point with hold low, as in lock. pump_en rises at T_PUMP
# and the clocks follow 2 ns later.
T_PUMP = 1e-9
T_FIRST = 3e-9
# The nominal power-up that gives every seed's operating point its starting guess: hold falls once the
# bias runs and the run ends once vmid has returned.
START_HOLD_S = 100e-9
START_END_S = 150e-9
START_SAMPLE_S = 5e-9
SETTLE_V = 2e-3       # iu_cp's window means may differ by this much
LEAD = 0.4e-9         # a cycle's charge window opens this long before its ref edge
# Clock-free time between levels. At ss_cold vctrl's current is still up to 2 nA off at the end of the
# gap after the step up to 0.45 V for some seeds (7120, 7122), which moves their offset there by 0.1 to
# 0.2 ps against a run that starts at 0.45 V.
GAP_S = 30e-9
STEP_IN_GAP = 0.5e-9  # vctrl steps this long into the gap
OFFSETS_S = (-10e-12, 0.0, 10e-12)
# One cycle at zero offset for each extra code: its charge over the slope of code 3 at the same level,
# scaled by the code's current, gives its zero-charge offset.
EXTRA_OFFSETS_S = (0.0,)
MIN_SLOPE_A = 5e-6     # charge per offset under this means the pump or its bias is not running
# Keep the seeds at 100 ps: at 200 ps seed 7122 stalled on node en at ss_cold and ff_cold.
MAX_STEP_S = 100e-12
# I_u must lie in this range at t = 0 (4 uA at tt): a beta multiplier in its zero-current state gives nA.
IU_RANGE_A = (2e-6, 8e-6)
# Newton finds no operating point at -40 C for the nodes that only leakage holds: the detector's latches
# in reset, the parked ring and the inner nodes of the pump's off columns. The operating point holds
# these at the nominal power-up's voltages and solves the bias block, the pump's active columns, its
# replica and dump loops, vmid and the filter. The held nodes are released at t = 0.
HELD_BLOCKS = ("xpfd", "xvco")
HELD_NETS = ("ref", "fb", "up", "upb", "dn", "dnb", "ck")


def levels(vdd):
    """The lock control range's ends and vmid."""
    return (0.20, VMID_RATIO * vdd, 0.45)


def extra_at(corner):
    """The extra codes benched at this corner, {level index: ((code, settling time), ...)}."""
    return dict(EXTRA_CODES.get(corner, {}))


def plan(extra=None):
    """(level index, code, offset, ref edge) of every cycle, the level steps, the code steps (time, code)
    and the run's end.

    The first cycle after pump_en rises (level None) is not measured: its charge differs from the
    next ones by up to 0.02 fC at tt and 0.04 fC at ff_cold. The first cycle after a gap needs no such
    warm-up. The code returns to code 3 in each level gap.
    """
    extra = extra or {}
    cycles, steps, code_steps, t = [(None, CODE, 0.0, T_FIRST)], [], [], T_FIRST + TREF
    for lv in range(3):
        for code, gap in ((CODE, 0.0), *extra.get(lv, ())):
            if gap:
                code_steps.append((t - LEAD + STEP_IN_GAP, code))
                t += gap
            for off in OFFSETS_S if code == CODE else EXTRA_OFFSETS_S:
                cycles.append((lv, code, off, t))
                t += TREF
        if lv < 2:
            steps.append(t - LEAD + STEP_IN_GAP)
            if extra.get(lv):
                code_steps.append((t - LEAD + STEP_IN_GAP, CODE))
            t += GAP_S
    return cycles, steps, code_steps, t - TREF - LEAD + TREF + 50e-12


def windows(extra=None):
    """(level index, code, offset, t0, t1) of every cycle: one reference period from LEAD before its edge."""
    return [(lv, code, off, t - LEAD, t - LEAD + TREF) for lv, code, off, t in plan(extra)[0] if lv is not None]


def code_source(name, node, bit, first, code_steps, vdd):
    """A PWL source line for one code bit: the first code's bit, then each step's, with 20 ps edges."""
    pts = [(0.0, vdd * ((first >> bit) & 1))]
    for t, code in code_steps:
        pts += [(t, pts[-1][1]), (t + 20e-12, vdd * ((code >> bit) & 1))]
    return f"{name} {node} 0 {pumpchar.pwl(pts)}"


def start_include(header, vdd, code):
    """The power-up's include: header, the nominal cells and parameters."""
    params = {
        "thold": START_HOLD_S, "tend": START_END_S, "tsample": START_SAMPLE_S, "maxstep": MAX_STEP_S,
        "level1": levels(vdd)[0], "icp2": (code >> 2) & 1, "icp1": (code >> 1) & 1, "icp0": code & 1,
    }
    lines = [f".include {header}", ".include cells.sp"]
    lines += [f".param {k}={v:.6g}" for k, v in params.items()]
    return "\n".join(lines) + "\n"


def start_guess(tab):
    """Every node's voltage at the power-up's last row (internal device nodes and currents left out)."""
    guess = {}
    for name, values in tab.items():
        if name == "time" or "#" in name or name.startswith("i("):
            continue
        node = name[2:-1] if name.startswith("v(") else name
        guess[node] = float(values[-1])
    missing = [n for n in ("vbn", "vmid", "vctrl", "xbias.gf", "xcp.rx", "xvco.r1") if n not in guess]
    if missing:
        raise spice.SimError(f"the power-up's state has no node {', '.join(missing)}")
    return guess


def off_columns(code):
    """The pump's columns that the code leaves off (column 0 is always on, icp0 adds 1, icp1 2 and 3,
    icp2 4 to 7)."""
    on = {0}
    on |= {1} if code & 1 else set()
    on |= {2, 3} if code & 2 else set()
    on |= set(range(4, 8)) if code & 4 else set()
    return [k for k in range(8) if k not in on]


def held(node, code=CODE):
    """Whether the operating point holds this node at the power-up's voltage."""
    inner = {f"xcp.{side}{k}_{j}" for k in off_columns(code) for side in ("sr", "sk") for j in (1, 2, 3)}
    return node.split(".")[0] in HELD_BLOCKS or node in HELD_NETS or node in inner


def guess_lines(guess):
    """.ic lines for the held blocks' nodes, .nodeset lines for the bias block and every other node."""
    lines = [f".nodeset v({n})={v:.6g}" for n, v in sorted(guess.items()) if not held(n)]
    lines += [f".ic v({n})={v:.6g}" for n, v in sorted(guess.items()) if held(n)]
    return lines


def case_include(header, vdd, extra=None, guess=None):
    """The case's include: header, the seed's cells, parameters, the clock and code sources and the guess."""
    lv = levels(vdd)
    cycles, steps, code_steps, t_end = plan(extra)
    params = {
        "tpump": T_PUMP, "tend": t_end, "maxstep": MAX_STEP_S,
        "tstep2": steps[0], "tstep3": steps[1], "level1": lv[0], "level2": lv[1], "level3": lv[2],
    }
    ref = [t for *_, t in cycles]
    fb = [t + off for _, _, off, t in cycles]
    lines = [f".include {header}", ".include cells.sp"]
    lines += [f".param {k}={v:.6g}" for k, v in params.items()]
    lines.append(pumpchar.clock_source("Vrs", "rs", ref, TREF, vdd))
    lines.append(pumpchar.clock_source("Vfs", "fs", fb, TREF, vdd))
    lines += [code_source(f"Vc{b}s", f"c{b}s", b, CODE, code_steps, vdd) for b in (2, 1, 0)]
    lines += guess_lines(guess) if guess else []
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


def blocks(extra=None):
    """(code, level index) of every block the run measures, code 3's first."""
    extra = extra or {}
    return [(CODE, lv) for lv in range(3)] + [(c, lv) for lv in range(3) for c, _ in extra.get(lv, ())]


def lock_offsets(t, i, extra=None):
    """{(code, level index): (zero-charge offset in s, whether it lies within the offsets run)}.

    A code with one offset takes the slope of code 3 at the same level, scaled by its current
    ((code + 1) units against 4); its offset counts as inside when it lies within 10 ps of the cycle's.
    """
    w = windows(extra)
    q = pumpchar.cycle_charges(t, i, [(a, b) for *_, a, b in w])
    out, slope = {}, {}
    for code, lv in blocks(extra):
        sel = [k for k, x in enumerate(w) if x[0] == lv and x[1] == code]
        offs = [w[k][2] for k in sel]
        if len(sel) >= 2:
            out[code, lv] = pumpchar.zero_offset(offs, q[sel], MIN_SLOPE_A)
            slope[lv] = (q[sel[-1]] - q[sel[0]]) / (offs[-1] - offs[0])
        elif len(sel) == 1:
            if lv not in slope:
                raise ValueError(f"code {code} has one offset and no slope of code {CODE} at level {lv}")
            x = offs[0] - q[sel[0]] / (slope[lv] * (code + 1) / (CODE + 1))
            out[code, lv] = (x, abs(x - offs[0]) <= max(OFFSETS_S))
        else:
            raise ValueError(f"no cycle of code {code} at level {lv}")
    return out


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


def check_settled(t, v_iu, extra=None):
    """Fail when the mean of iu_cp over a window differs from another's by more than SETTLE_V.

    A bias still starting gives a pump current that changes under the measurement, so the offsets
    would be wrong without any other sign. Window means are compared because each switching edge
    kicks iu_cp by about 10 mV for a few picoseconds.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v_iu, dtype=float)
    if t.ndim != 1 or t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise ValueError("iu_cp must be a finite 1-D array as long as the time axis")
    w = [(a, b) for *_, a, b in windows(extra)]
    means = pumpchar.cycle_charges(t, v, w) / np.array([b - a for a, b in w])
    span = float(np.max(means) - np.min(means))
    if span > SETTLE_V:
        raise ValueError(f"the bias had not settled: iu_cp moves {span * 1e3:.1f} mV over the windows "
                         f"(at most {SETTLE_V * 1e3:.1f} mV)")
    return span


def check_code_steps(t, i, extra=None):
    """Fail when a code step's settling could still move its code's offset by over CODE_SETTLE_S; returns
    the largest such error (s).

    The current's means over the three nanoseconds before the step's first window give its decay a
    nanosecond, r = d2 / d1 (d1, d2 the changes between them), and the charge of the decay's rest within
    the window, -d2 r^2 (1 - r^3.2) / (1 - r)^2 ns; that over the code's current, (code + 1) / 4 of code
    3's slope at the level, is the error. Where the current does not decay geometrically (r under 0 or
    at 1 and over) the last change held over the window stands in. Changes under CODE_SETTLE_FLOOR_A
    count as settled. A level step's gap also returns the code to 3; its own settling is not judged here.
    """
    w = windows(extra)
    q = pumpchar.cycle_charges(t, i, [(a, b) for *_, a, b in w])
    _, steps, code_steps, _ = plan(extra)
    worst = 0.0
    for ts, code in code_steps:
        if any(abs(ts - x) < 1e-15 for x in steps):
            continue
        k0 = min(k for k, x in enumerate(w) if x[3] > ts)
        lv, a = w[k0][0], w[k0][3]
        s3 = [k for k, x in enumerate(w) if x[0] == lv and x[1] == CODE]
        slope = (q[s3[-1]] - q[s3[0]]) / (w[s3[-1]][2] - w[s3[0]][2]) * (code + 1) / (CODE + 1)
        m = pumpchar.cycle_charges(t, i, [(a - 3e-9, a - 2e-9), (a - 2e-9, a - 1e-9), (a - 1e-9, a)]) / 1e-9
        d1, d2 = m[1] - m[0], m[2] - m[1]
        n = TREF / 1e-9
        if max(abs(d1), abs(d2)) <= CODE_SETTLE_FLOOR_A:
            charge = 0.0
        elif d1 != 0.0 and 0.0 <= d2 / d1 < 1.0:
            r = d2 / d1
            charge = d2 * r ** 2 * (1.0 - r ** n) / (1.0 - r) ** 2 * 1e-9
        else:
            charge = d2 * TREF
        error = abs(charge / slope)
        if error > CODE_SETTLE_S:
            raise ValueError(f"the step to code {code} at {ts * 1e9:.1f} ns had not settled: its current "
                             f"({d1 * 1e9:+.2f} then {d2 * 1e9:+.2f} nA a ns) could move the offset by "
                             f"{error * 1e12:.2f} ps (at most {CODE_SETTLE_S * 1e12:.2f} ps)")
        worst = max(worst, error)
    return worst


def summary(spe, n_blocks=3):
    """(mean, sigma, |mean| + 3 sigma) in ps for each block of an (n_seeds, n_blocks) array of offsets (s)."""
    a = np.asarray(spe, dtype=float) * 1e12
    if a.ndim != 2 or a.shape[1] != n_blocks or a.shape[0] < 2:
        raise ValueError(f"need an (n_seeds >= 2, {n_blocks}) array, have shape {a.shape}")
    return [(float(np.mean(a[:, j])), float(np.std(a[:, j], ddof=1)), ms.abs_mean_plus_k_sigma(a[:, j], 3.0))
            for j in range(n_blocks)]


def main():
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    corner = spice.corner_param("corner", "corner")
    net_text = open(netlist).read()
    check_filter(net_text)
    deck = DECK.read_text()
    lv = levels(vdd)
    extra = extra_at(corner)
    runs = blocks(extra)
    print(f"# detector: {N_SEEDS} seeds, levels {lv[0]:.3f} {lv[1]:.3f} {lv[2]:.3f} V, "
          f"{', '.join(f'code {c} at {lv[j]:.3f} V' for c, j in runs)}", flush=True)

    # Power up the nominal cells once for the seeds' starting guess
    t0 = time.time()
    folder, _ = spice.run(START_DECK.read_text(), "detector-start",
                          inputs={"start.inc": start_include(header, vdd, CODE), "cells.sp": net_text})
    start = spice.read_table(folder / "start.tsv", ["time", "i(Viu)", "v(vmid)"])
    i_nominal = check_bias(float(start["i(Viu)"][-1]), "at the end of the nominal power-up")
    guess = start_guess(spice.read_table(folder / "state.tsv"))
    print(f"# nominal power-up: I_u {i_nominal * 1e6:.3f} uA, vmid {start['v(vmid)'][-1]:.4f} V, "
          f"{len(guess)} nodes, {time.time() - t0:.0f} s", flush=True)
    include = case_include(header, vdd, extra, guess)

    # Run every seed from its own operating point
    spe = []
    for s in range(N_SEEDS):
        t0 = time.time()
        rng = np.random.default_rng(SEED0 + s)
        cells, n = pumpchar.with_mismatch(net_text, rng)
        folder, log = spice.run(deck, f"detector-seed{SEED0 + s}", allow=(spice.SINGULAR_AT_OP,),
                                inputs={"case.inc": include, "cells.sp": cells})
        spice.check_op_log(log)
        tab = spice.read_table(folder / "charge.tsv", ["time", "i(Vforce)", "v(iu_cp)", "i(Viu)", "v(vmid)"])
        i_u = check_start(tab["time"], tab["i(Viu)"])
        span = check_settled(tab["time"], tab["v(iu_cp)"], extra)
        res = lock_offsets(tab["time"], tab["i(Vforce)"], extra)
        tail = check_code_steps(tab["time"], tab["i(Vforce)"], extra) if extra else 0.0
        spe.append([res[b][0] for b in runs])
        outside = [f"code {c} at {lv[j]:.3f} V" for (c, j), (_, inside) in res.items() if not inside]
        note = f"; outside the offsets run: {', '.join(outside)}" if outside else ""
        text = " ".join(f"{res[b][0] * 1e12:+7.2f}" for b in runs)
        print(f"# seed {SEED0 + s}: {text} ps (I_u {i_u * 1e6:.3f} uA and vmid {tab['v(vmid)'][0]:.4f} V "
              f"at the start, iu_cp within {span * 1e3:.2f} mV, code steps within {tail * 1e12:.2f} ps, "
              f"{n} instances, {tab['time'].size} points, "
              f"{time.time() - t0:.0f} s{note})", flush=True)
    for (code, j), (mean, sigma, worst) in zip(runs, summary(spe, len(runs))):
        src = f"schematic, {N_SEEDS} seeds {SEED0}..{SEED0 + N_SEEDS - 1} of 12 mV delvtrand, code {code}, {corner}"
        print(f"# code {code}, vctrl = {lv[j]:.3f} V", flush=True)
        spice.figure("mean_ps", mean, src)
        spice.figure("sigma_ps", sigma, src)
        spice.figure("spe_ps", worst, src)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "detector")
