"""Akerin VCO bench."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, ".")
from akerin import measure as ms  # noqa: E402
from akerin import spice, vcochar  # noqa: E402

LOCK_LO, LOCK_HI = 0.20, 0.45
ONE_COUNT = 100.0 / 64.0


def slope_at(v, f, x):
    """df/dv at x from the parabola through the three levels nearest x."""
    near = np.sort(np.argsort(np.abs(v - x))[:3])
    if near.size < 3:
        raise ValueError("a slope needs three levels")
    a, b, _ = np.polyfit(v[near], f[near], 2)
    return 2 * a * x + b


def figures(tab):
    """(name, value) pairs of the bench's figures from a tuning table."""
    v, f, vm = tab["vctrl"], tab["f_ghz"], tab["vmid"]
    n = f.shape[0]
    lock = (v >= LOCK_LO - 1e-9) & (v <= LOCK_HI + 1e-9)
    fv = np.array([vcochar.at(tab, b, vm) for b in range(n)])

    # range rows: band 0 at the bottom of the lock range, band 7 at its top
    out = [("vmid_v", vm),
           ("f_low_ghz", vcochar.at(tab, 0, LOCK_LO)),
           ("f_high_ghz", vcochar.at(tab, n - 1, LOCK_HI))]

    # overlap of each adjacent pair over the lock range
    for k in range(n - 1):
        out.append(("overlap_pct", ms.overlap_pct(f[k, lock].max(), f[k + 1, lock].min())))

    # corner spread and gain at vmid
    out += [("f_vmid_b0_ghz", fv[0]), ("f_vmid_b7_ghz", fv[n - 1])]
    for b in range(n):
        out.append(("kvco_ghz_per_v", slope_at(v, f[b], vm)))

    # tuning either side of vmid, band steps, and the search's margin on them
    up = [100 * (vcochar.at(tab, b, LOCK_HI) / fv[b] - 1) for b in range(n)]
    dn = [100 * (1 - vcochar.at(tab, b, LOCK_LO) / fv[b]) for b in range(n)]
    out += [("tune_up_pct", x) for x in up] + [("tune_dn_pct", x) for x in dn]
    step = [100 * (fv[k + 1] / fv[k] - 1) for k in range(n - 1)]
    out += [("step_pct", x) for x in step]
    for b in range(n):
        adj = max(step[b - 1] if b > 0 else 0.0, step[b] if b < n - 1 else 0.0)
        out.append(("dr2_margin_pct", min(up[b], dn[b]) - (adj / 2 + ONE_COUNT + 2.0)))

    # the VCO's own supply power at the point nearest 5 GHz
    k5 = np.unravel_index(np.argmin(np.abs(f - 5.0)), f.shape)
    out.append(("p_vco_mw", tab["p_mw"][k5]))
    return out


def main():
    tab = vcochar.measure()
    src = f"schematic, run {tab['run']}"
    print((tab["run"] / "tuning.txt").read_text(), end="", flush=True)
    print(f"# largest period drift inside a window: {tab['settle_pct']:.3f}%", flush=True)
    for name, value in figures(tab):
        spice.figure(name, value, src)

    # write the tuning plot when asked (make vco-tt)
    plot_dir = os.environ.get("AKERIN_PLOT_DIR")
    if plot_dir:
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        path = pathlib.Path(plot_dir) / "vco_tuning.png"
        vcochar.plot(tab, path, f"akerin_vco tuning, schematic, {corner} (bench vco)")
        print(f"# tuning plot written: {path}", flush=True)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "vco")
