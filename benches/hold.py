#!/usr/bin/env python3
"""Akerin hold bench."""

import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akerin import rtlconst, spice, vcochar  # noqa: E402

DECK = ROOT / "benches" / "hold.sp"
STARTS = (0.0, 0.45)
LIMIT_MV = 10.0
T_RAMP = 0.2e-9
T_AFTER = 5e-9
# 250 ps with chgtol = 1e-16 in the deck: every figure within 0.1 uV of the 100 ps run at the five
# corners. 500 ps stalled trap at ff_cold (node en).
T_MAX = 250e-12


def case(hdr, net, vstart, wait):
    """The .param include of one start: corner files, start voltage, timing."""
    return (f".include {hdr}\n.include {net}\n"
            f".param vstart={vstart:.4f}\n"
            f".param tramp={T_RAMP:.4e} tstop={T_RAMP + wait + T_AFTER:.4e} tmax={T_MAX:.4e}\n")


def hold_edge(t, hold, vdd):
    """Time at which hold first rises through vdd/2 (linear between samples)."""
    t, hold = np.asarray(t, float), np.asarray(hold, float)
    if t.shape != hold.shape or t.size < 2 or not np.all(np.isfinite(hold)):
        raise ValueError("hold waveform missing or garbled")
    mid = vdd / 2
    up = np.nonzero((hold[:-1] < mid) & (hold[1:] >= mid))[0]
    if up.size == 0:
        raise ValueError("hold never rises")
    k = up[0]
    return t[k] + (mid - hold[k]) * (t[k + 1] - t[k]) / (hold[k + 1] - hold[k])


def checked_time(tab):
    """The run's time column, after checking that every column the bench reads is there."""
    for name in ("time", "v(hold)", "v(vctrl)", "v(vmid)"):
        if name not in tab:
            raise ValueError(f"table has no column {name}")
    t = np.asarray(tab["time"], float)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time column missing or not increasing")
    return t


def error_mv(tab, vdd, wait):
    """|vctrl - vmid| in mV, `wait` seconds after hold rises; (error, t_meas, vctrl, vmid)."""
    t = checked_time(tab)
    t_meas = hold_edge(t, tab["v(hold)"], vdd) + wait
    if t_meas > t[-1]:
        raise ValueError(f"run ends at {t[-1] * 1e9:.1f} ns, before the first count at {t_meas * 1e9:.1f} ns")
    if np.interp(t_meas, t, tab["v(hold)"]) < vdd / 2:
        raise ValueError("hold is low at the first count")
    vctrl = float(np.interp(t_meas, t, tab["v(vctrl)"]))
    vmid = float(np.interp(t_meas, t, tab["v(vmid)"]))
    return abs(vctrl - vmid) * 1e3, t_meas, vctrl, vmid


def settle_wait(tab, vdd, limit_mv=LIMIT_MV):
    """Time after hold rises from which |vctrl - vmid| stays within limit_mv to the run's end (s);
    None when the run ends outside it."""
    t = checked_time(tab)
    t_hold = hold_edge(t, tab["v(hold)"], vdd)
    err = np.abs(np.asarray(tab["v(vctrl)"], float) - np.asarray(tab["v(vmid)"], float)) * 1e3
    if not np.all(np.isfinite(err)):
        raise ValueError("vctrl or vmid garbled")
    before = t < t_hold
    k = np.nonzero(before | (err > limit_mv))[0][-1]
    if k == t.size - 1:
        return None
    if before[k]:
        return 0.0

    # interpolate the last entry into the limit
    t_in = t[k] + (err[k] - limit_mv) * (t[k + 1] - t[k]) / (err[k] - err[k + 1])
    return t_in - t_hold


def run_start(hdr, cells, vstart, wait):
    name = f"hold_{vstart * 1e3:03.0f}mv"
    d, _ = spice.run(DECK.read_text(), name, inputs={"case.inc": case(hdr, vcochar.CELLS, vstart, wait), **cells})
    return spice.read_table(d / "hold.txt", ["time", "v(hold)", "v(vctrl)", "v(vmid)"]), d


def main():
    hdr, net = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    wait = rtlconst.first_count_s()
    cells = {vcochar.CELLS: vcochar.merge_units(pathlib.Path(net).read_text())}
    print(f"# hold: first count {wait * 1e9:.1f} ns after hold rises "
          f"(FIRST_COUNT_CYC = {rtlconst.read('FIRST_COUNT_CYC')})", flush=True)
    results, tabs = [], []
    for vstart in STARTS + (vdd,):
        t0 = time.time()
        print(f"# hold: start {vstart:.3f} V running", flush=True)
        tab, d = run_start(hdr, cells, vstart, wait)
        err, t_meas, vctrl, vmid = error_mv(tab, vdd, wait)
        print(f"# hold: start {vstart:.3f} V, at {t_meas * 1e9:.1f} ns vctrl {vctrl:.4f} V, "
              f"vmid {vmid:.4f} V ({time.time() - t0:.0f} s)", flush=True)
        settled = settle_wait(tab, vdd)
        if settled is None:
            print(f"# hold: start {vstart:.3f} V, still outside {LIMIT_MV:g} mV at the run's end", flush=True)
        else:
            print(f"# hold: start {vstart:.3f} V, within {LIMIT_MV:g} mV from {settled * 1e9:.1f} ns after hold "
                  f"rises ({settled / rtlconst.TREF:.1f} reference cycles)", flush=True)
        results.append((vstart, err, d))
        tabs.append((vstart, tab))
    for vstart, err, d in results[:-1]:
        spice.figure("error_mv", err, f"schematic, start {vstart:.2f} V, run {d}")
    vstart, err, d = results[-1]
    spice.figure("error_vdd_mv", err, f"schematic, start at vdd ({vstart:.3f} V), run {d}")

    # write the settling plot when AKERIN_PLOT_DIR is set
    plot_dir = os.environ.get("AKERIN_PLOT_DIR")
    if plot_dir:
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        path = pathlib.Path(plot_dir) / "hold_settle.png"
        plot(tabs, vdd, wait, path, f"vctrl to vmid while hold = 1, schematic, {corner} (bench hold)")
        print(f"# settling plot written: {path}", flush=True)
    return 0


def plot(tabs, vdd, wait, path, title):
    """|vctrl - vmid| against reference cycles after hold rises, one line a start."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for vstart, tab in tabs:
        t = tab["time"] - hold_edge(tab["time"], tab["v(hold)"], vdd)
        keep = t > 0
        err = np.abs(tab["v(vctrl)"] - tab["v(vmid)"])[keep] * 1e3
        ax.semilogy(t[keep] / rtlconst.TREF, np.maximum(err, 1e-3), label=f"from {vstart:.2f} V")
    ax.axhline(10.0, color="k", lw=0.8, ls="--", label="limit 10 mV")
    ax.axvline(wait / rtlconst.TREF, color="gray", lw=0.8, ls=":", label="first count")
    ax.set_xlabel("reference cycles after hold rises")
    ax.set_ylabel("|vctrl - vmid| (mV)")
    ax.set_ylim(0.01, 1000)
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


if __name__ == "__main__":
    spice.bench_main(main, "hold")
