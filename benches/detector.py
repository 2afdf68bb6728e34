"""Akerin detector bench: static phase error over mismatch seeds."""

import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, ".")
from akerin import measure as ms  # noqa: E402
from akerin import pumpchar, spice  # noqa: E402

DECK = pathlib.Path(__file__).with_name("detector.sp")

N_SEEDS = 30
SEED0 = 7100
CODE = 3
TREF = 3.2e-9
VMID_RATIO = 0.465
# Release hold only once the bias block has settled. With mismatch at ss_cold its start took up to
# 152 ns in runs of the bias alone, because a weak seed's beta multiplier leaves A1's tail a few uA
# to slew Cf.
T_HOLD = 200e-9
T_PUMP = 208e-9       # pump_en rises
T_FIRST = 210e-9      # first reference edge
SETTLE_V = 2e-3       # iu_cp's window means may differ by this much
LEAD = 0.4e-9         # a cycle's charge window opens this long before its ref edge
GAP_S = 30e-9         # unmeasured time between levels: the replica loop settles in up to 20 ns (ss_hot, 0.45 V)
STEP_IN_GAP = 0.5e-9  # vctrl steps this long into the gap
OFFSETS_S = (-10e-12, 0.0, 10e-12)
MIN_SLOPE_A = 5e-6     # charge per offset under this means the pump or its bias is not running
MAX_STEP_S = 100e-12


def levels(vdd):
    """The lock control range's ends and vmid."""
    return (0.20, VMID_RATIO * vdd, 0.45)


def plan():
    """(level index, offset, ref edge) of every cycle, the two level-step times and the run's end.

    The first cycle after pump_en rises (level None) is not measured: its charge differs from the
    next ones by about 0.08 fC at tt.
    """
    cycles, steps, t = [(None, 0.0, T_FIRST)], [], T_FIRST + TREF
    for lv in range(3):
        for off in OFFSETS_S:
            cycles.append((lv, off, t))
            t += TREF
        if lv < 2:
            steps.append(t - LEAD + STEP_IN_GAP)
            t += GAP_S
    return cycles, steps, t - TREF - LEAD + TREF + 50e-12


def windows():
    """(level index, offset, t0, t1) of every cycle: one reference period from LEAD before its edge."""
    return [(lv, off, t - LEAD, t - LEAD + TREF) for lv, off, t in plan()[0] if lv is not None]


def case_include(header, vdd, code):
    """The case's include: header, the seed's cells, parameters and the two clock sources."""
    lv = levels(vdd)
    cycles, steps, t_end = plan()
    params = {
        "thold": T_HOLD, "tpump": T_PUMP, "tend": t_end, "maxstep": MAX_STEP_S,
        "tstep2": steps[0], "tstep3": steps[1], "level1": lv[0], "level2": lv[1], "level3": lv[2],
        "icp2": (code >> 2) & 1, "icp1": (code >> 1) & 1, "icp0": code & 1,
    }
    ref = [t for _, _, t in cycles]
    fb = [t + off for _, off, t in cycles]
    lines = [f".include {header}", ".include cells.sp"]
    lines += [f".param {k}={v:.6g}" for k, v in params.items()]
    lines.append(pumpchar.clock_source("Vrs", "rs", ref, TREF, vdd))
    lines.append(pumpchar.clock_source("Vfs", "fs", fb, TREF, vdd))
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


def lock_offsets(t, i):
    """Zero-charge offset (s) at each level, and whether each lies between the offsets run."""
    w = windows()
    q = pumpchar.cycle_charges(t, i, [(a, b) for _, _, a, b in w])
    out = []
    for lv in range(3):
        sel = [k for k, x in enumerate(w) if x[0] == lv]
        out.append(pumpchar.zero_offset([w[k][1] for k in sel], q[sel], MIN_SLOPE_A))
    return out


def check_settled(t, v_iu):
    """Fail when the mean of iu_cp over a window differs from another's by more than SETTLE_V.

    A bias still starting gives a pump current that changes under the measurement, so the offsets
    would be wrong without any other sign. Window means are compared because each switching edge
    kicks iu_cp by about 10 mV for a few picoseconds.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v_iu, dtype=float)
    if t.ndim != 1 or t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise ValueError("iu_cp must be a finite 1-D array as long as the time axis")
    w = [(a, b) for _, _, a, b in windows()]
    means = pumpchar.cycle_charges(t, v, w) / np.array([b - a for a, b in w])
    span = float(np.max(means) - np.min(means))
    if span > SETTLE_V:
        raise ValueError(f"the bias had not settled: iu_cp moves {span * 1e3:.1f} mV over the windows "
                         f"(at most {SETTLE_V * 1e3:.1f} mV)")
    return span


def summary(spe):
    """(mean, sigma, |mean| + 3 sigma) in ps for each level of an (n_seeds, 3) array of offsets (s)."""
    a = np.asarray(spe, dtype=float) * 1e12
    if a.ndim != 2 or a.shape[1] != 3 or a.shape[0] < 2:
        raise ValueError(f"need an (n_seeds >= 2, 3) array, have shape {a.shape}")
    return [(float(np.mean(a[:, j])), float(np.std(a[:, j], ddof=1)), ms.abs_mean_plus_k_sigma(a[:, j], 3.0))
            for j in range(3)]


def main():
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    corner = spice.corner_param("corner", "corner")
    net_text = open(netlist).read()
    check_filter(net_text)
    deck = DECK.read_text()
    include = case_include(header, vdd, CODE)
    lv = levels(vdd)
    print(f"# detector: {N_SEEDS} seeds, code {CODE}, levels {lv[0]:.3f} {lv[1]:.3f} {lv[2]:.3f} V", flush=True)
    spe = []
    for s in range(N_SEEDS):
        t0 = time.time()
        rng = np.random.default_rng(SEED0 + s)
        cells, n = pumpchar.with_mismatch(net_text, rng)
        folder, _ = spice.run(deck, f"detector-seed{SEED0 + s}", inputs={"case.inc": include, "cells.sp": cells})
        tab = spice.read_table(folder / "charge.tsv", ["time", "i(Vforce)", "v(iu_cp)"])
        span = check_settled(tab["time"], tab["v(iu_cp)"])
        res = lock_offsets(tab["time"], tab["i(Vforce)"])
        spe.append([x for x, _ in res])
        outside = [f"{lv[j]:.3f} V" for j, (_, inside) in enumerate(res) if not inside]
        note = f"; outside the offsets run at {', '.join(outside)}" if outside else ""
        print(f"# seed {SEED0 + s}: {' '.join(f'{x * 1e12:+7.2f}' for x, _ in res)} ps "
              f"(iu_cp within {span * 1e3:.2f} mV, {n} instances, {time.time() - t0:.0f} s{note})", flush=True)
    src = f"schematic, {N_SEEDS} seeds {SEED0}..{SEED0 + N_SEEDS - 1} of 12 mV delvtrand, code {CODE}, {corner}"
    for j, (mean, sigma, worst) in enumerate(summary(spe)):
        print(f"# vctrl = {lv[j]:.3f} V", flush=True)
        spice.figure("mean_ps", mean, src)
        spice.figure("sigma_ps", sigma, src)
        spice.figure("spe_ps", worst, src)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "detector")
