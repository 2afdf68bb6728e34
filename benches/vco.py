"""Akerin VCO bench."""

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, ".")
from akerin import measure as ms  # noqa: E402
from akerin import pumpchar, spice, vcochar  # noqa: E402

LOCK_LO, LOCK_HI = 0.20, 0.45
ONE_COUNT = 100.0 / 64.0
# Seeded band margin (make band-margin-seeded): AKERIN_VCO_SEEDS seeds of 12 mV delvtrand on every
# transistor of the bias, the VCO and the prescaler, each with its own power-up and a table of the band and
# its neighbours, two runs at a time.
SEED0 = 5000
MARGIN_BAND = 7
PARALLEL_RUNS = 2
# At ss_hot a seeded ring ran below the table's lower bound for band 6 at 0.20 V (30 seeds span about
# +-25% in frequency), so the seeded tables' windows are 1.5 times longer.
SEED_SLOW = 1.5
# Seed 5015's power-up stalled trap at the table's 50 ps step, just after the supply ramp (ss_hot); it
# passes at 40 and at 25 ps. Seed 5029's bias block was still moving at 120 ns (I0 by 0.31% over the
# last 30 ns) and is flat to 0.005% at 160 ns.
SEED_POWERUP_STEP_S = 40e-12
SEED_POWERUP_S = 160e-9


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


def dr2_margin(tab, band, n_bands=len(vcochar.BANDS)):
    """DR-2 margin (%) of one band: the lesser tuning inside the lock range either side of vmid, less
    half the larger step to an adjacent band, one count and 2%. The table must hold the band and every
    neighbour of it that exists."""
    bands = list(tab["bands"])
    near = [b for b in (band - 1, band + 1) if 0 <= b < n_bands]
    missing = [b for b in [band] + near if b not in bands]
    if missing:
        raise ValueError(f"the table has no band {missing} for band {band}'s margin")
    vm = tab["vmid"]
    f = {b: vcochar.at(tab, bands.index(b), vm) for b in [band] + near}
    up = 100 * (vcochar.at(tab, bands.index(band), LOCK_HI) / f[band] - 1)
    dn = 100 * (1 - vcochar.at(tab, bands.index(band), LOCK_LO) / f[band])
    step = max(100 * (f[b] / f[band] - 1) if b > band else 100 * (f[band] / f[b] - 1) for b in near)
    return min(up, dn) - (step / 2 + ONE_COUNT + 2.0), up, dn, step


def seeded_margins(n_seeds, band=MARGIN_BAND):
    """[(seed, margin, up, down, step, run)] of one band over seeded ring tables, and
    [(seed, error)] of the seeds whose table failed."""
    _, net = spice.corner_files()
    net_text = pathlib.Path(net).read_text()
    folder = spice.workdir("vco-seeded-netlists")
    bands = [b for b in (band - 1, band, band + 1) if b in vcochar.BANDS]

    def one(seed):
        mm, _ = pumpchar.with_mismatch(net_text, np.random.default_rng(seed))
        path = folder / f"cells-seed{seed}.spice"
        path.write_text(mm)
        try:
            tab = vcochar.measure(name=f"vcochar-seed{seed}", bands=bands, netlist=path, slow=SEED_SLOW,
                                  powerup_step=SEED_POWERUP_STEP_S, powerup_s=SEED_POWERUP_S)
        except spice.SimError as e:
            return seed, str(e)
        return (seed, *dr2_margin(tab, band), tab["run"])

    seeds = [SEED0 + s for s in range(n_seeds)]
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        done = list(pool.map(one, seeds))
    return [r for r in done if len(r) > 2], [r for r in done if len(r) == 2]


def main_seeded(n_seeds):
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"# band {MARGIN_BAND} DR-2 margin over {n_seeds} seeds of 12 mV at {corner}", flush=True)
    rows, failed = seeded_margins(n_seeds)
    for seed, margin, up, dn, step, run in rows:
        print(f"# seed {seed}: margin {margin:+.2f}% (up {up:.2f}%, down {dn:.2f}%, step {step:.2f}%), "
              f"run {run}", flush=True)

    # Fail a seed whose table failed, after the others are printed: its margin is unknown.
    for seed, error in failed:
        print(f"# seed {seed}: table failed: {error}", flush=True)
    if failed or not rows:
        print(f"# no dr2_margin_seeded_pct: {len(failed)} of {n_seeds} seeds have no table", flush=True)
        return 1
    worst = min(rows, key=lambda r: r[1])
    spice.figure("dr2_margin_seeded_pct", worst[1], f"schematic, worst of {n_seeds} seeds (seed {worst[0]}), "
                 f"band {MARGIN_BAND}, {corner}")
    # Fail a negative margin: the band plan then no longer holds on that die.
    return 0 if worst[1] >= 0 else 1


def main():
    tab = vcochar.measure()
    src = f"schematic, run {tab['run']}"
    # print the table as comment lines, so that every other line of the log is a figure
    for line in (tab["run"] / "tuning.txt").read_text().splitlines():
        print(line if line.startswith("#") else f"# {line}", flush=True)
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

    # check the band margin over seeds when asked (make band-margin-seeded)
    seeds = os.environ.get("AKERIN_VCO_SEEDS")
    if seeds:
        return main_seeded(int(seeds))
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "vco")
