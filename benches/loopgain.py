#!/usr/bin/env python3
"""Akerin loop-gain bench."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akerin import blockfit, model, pumpchar, rtlconst, spice, vcochar  # noqa: E402

RATIO = 16
LOCK_LO, LOCK_HI = model.LOCK_RANGE
# The search keeps one of the two bands that bracket N x fref at vmid, so the run must hold both:
# select_band fails when the target lies outside these bands.
BANDS = (4, 5, 6, 7)
# pump levels over the lock range only, on the model bench's 50 mV grid
PUMP_LEVELS = np.round(np.arange(LOCK_LO, LOCK_HI + 1e-9, 0.05), 4)
BANDCAL = ROOT / "rtl" / "akerin_bandcal.sv"


def search_limits(path=BANDCAL):
    """(window length, lowest and highest count that pass) of the band search's long count."""
    long_cyc = rtlconst.read("LONG_CYC", path)
    slow, fast = rtlconst.read("SLOW_ERR_MAX", path), rtlconst.read("FAST_ERR_MAX", path)
    return long_cyc, long_cyc - slow, long_cyc + fast


def select_band(f_vmid, f_target, limits=None):
    """The band the search keeps, from each band's frequency at vmid (dict band -> Hz).

    The search counts fb over its long window in the two bands that bracket the target and keeps the
    nearer count, unless only the other passes the limits. Counts are taken as exact: the search's
    count of one cycle more or less matters only at a tie, where either band holds the lock range.
    """
    long_cyc, slow, fast = limits or search_limits()
    bands = sorted(f_vmid)
    if len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise ValueError(f"select_band needs adjacent bands, has {bands}")
    f = np.array([float(f_vmid[b]) for b in bands])
    if not (np.all(np.isfinite(f)) and np.all(f > 0)) or np.any(np.diff(f) <= 0):
        raise ValueError(f"band frequencies at vmid must be positive and rise with the band: {f}")
    if not f_target > 0:
        raise ValueError(f"no target frequency: {f_target}")

    # find the pair around the target
    k = int(np.searchsorted(f, f_target))
    if (k == 0 and bands[0] > 0) or (k == f.size and bands[-1] < len(vcochar.BANDS) - 1):
        raise ValueError(f"the target {f_target / 1e9:.4f} GHz lies outside bands {bands[0]}..{bands[-1]} "
                         f"({f[0] / 1e9:.4f}..{f[-1] / 1e9:.4f} GHz at vmid): the search may keep a band "
                         f"the run does not hold")
    pair = [j for j in (k - 1, k) if 0 <= j < f.size]

    # keep the nearer count unless only the other passes
    count = {bands[j]: long_cyc * f[j] / f_target for j in pair}
    passes = {b: slow <= c <= fast for b, c in count.items()}
    order = sorted(count, key=lambda b: abs(count[b] - long_cyc))
    kept = [b for b in order if passes[b]]
    if not kept:
        raise ValueError(f"no band passes the search's limits {slow}..{fast} of {long_cyc}: counts "
                         + ", ".join(f"band {b} {c:.1f}" for b, c in count.items()))
    return kept[0]


def lock_point(levels, f_band, f_target):
    """(vctrl, df/dvctrl) where one band's tuning, straight between its measured levels, meets the target."""
    v = np.asarray(levels, float)
    f = np.asarray(f_band, float)
    if v.size < 2 or f.shape != v.shape or np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError(f"a lock point needs rising levels with rising frequencies: {v}, {f}")
    k = int(np.searchsorted(f, f_target))
    if k == 0 or k == f.size:
        raise ValueError(f"the target {f_target / 1e9:.4f} GHz lies outside {f[0] / 1e9:.4f}.."
                         f"{f[-1] / 1e9:.4f} GHz over {v[0]:.3f}..{v[-1]:.3f} V")
    slope = (f[k] - f[k - 1]) / (v[k] - v[k - 1])
    return float(v[k - 1] + (f_target - f[k - 1]) / slope), float(slope)


def loop_gain(icp, kvco, r, c1, c2, tau_vi, ratio=RATIO):
    """Unity-gain frequency (MHz) and phase margin (deg) of the linearised loop (akerin.model's factors)."""
    for name, x in (("icp", icp), ("kvco", kvco), ("r", r), ("c1", c1), ("c2", c2)):
        if not (np.isfinite(x) and x > 0):
            raise ValueError(f"loop parameter {name} = {x} is not a positive number")
    if not (np.isfinite(tau_vi) and tau_vi >= 0):
        raise ValueError(f"loop parameter tau_vi = {tau_vi} is not a number >= 0")
    fc = model.unity_gain(lambda f: abs(model.loop_factors(f, icp, kvco, ratio, r, c1, c2, tau_vi)[0]))
    pm = 180.0 + model.loop_factors(fc, icp, kvco, ratio, r, c1, c2, tau_vi)[1]
    return fc / 1e6, float(pm)


def ring(vdd, f_target):
    """The kept band, its lock point and gain there, and the V-to-I pole, from the ring at this corner."""
    vmid = model.VMID_FRAC * vdd
    print(f"# ring: bands {BANDS[0]}..{BANDS[-1]} at vmid ({vmid:.4f} V) and {LOCK_HI:.2f} V", flush=True)
    table = vcochar.measure(levels=[vmid, LOCK_HI], bands=BANDS, name="loopgain_ring")
    f = np.asarray(table["f_ghz"], float) * 1e9
    band = select_band({b: f[k, 0] for k, b in enumerate(BANDS)}, f_target)
    row = f[BANDS.index(band)]
    print("# ring: f at vmid " + ", ".join(f"band {b} {x / 1e9:.4f} GHz" for b, x in zip(BANDS, f[:, 0]))
          + f"; the search keeps band {band}", flush=True)
    levels = table["vctrl"]

    # run the kept band at the lock range's low end when the target lies under vmid
    if f_target < row[0]:
        print(f"# ring: band {band} at {LOCK_LO:.2f} V and vmid, for the lock point under vmid", flush=True)
        low = vcochar.measure(levels=[LOCK_LO, vmid], bands=[band], name="loopgain_ring_low")
        levels, row = low["vctrl"], np.asarray(low["f_ghz"], float)[0] * 1e9
    vlock, kvco = lock_point(levels, row, f_target)
    tau, _ = blockfit.vtoi_tau(table)
    return {"band": band, "vlock": vlock, "kvco": kvco, "tau_vi": tau, "run": table["run"]}


def main():
    corner = spice.corner_param("corner", "?")
    vdd = float(spice.corner_param("vdd"))
    f_target = RATIO * model.FREF

    # measure the blocks
    rng = ring(vdd, f_target)
    print(f"# pump: code {blockfit.ICP_CODE}, up then dn at {PUMP_LEVELS[0]:.2f}..{PUMP_LEVELS[-1]:.2f} V",
          flush=True)
    pump = pumpchar.iv(code=blockfit.ICP_CODE, levels=PUMP_LEVELS, name="loopgain_pump")
    print("# filter: AC run", flush=True)
    flt, d_filter = blockfit.run_filter("loopgain_filter")

    # close the loop on paper
    icp = model.pump_at(pump, rng["vlock"])
    bw, pm = loop_gain(icp, rng["kvco"], flt["r"], flt["c1"], flt["c2"], rng["tau_vi"])
    print(f"# N = {RATIO}: band {rng['band']}, lock point {rng['vlock']:.4f} V, Kvco "
          f"{rng['kvco'] / 1e9:.3f} GHz/V, Icp {icp * 1e6:.2f} uA, R {flt['r'] / 1e3:.4g} kOhm, C1 "
          f"{flt['c1'] * 1e12:.4g} pF, C2 {flt['c2'] * 1e12:.4g} pF, tau_vi {rng['tau_vi'] * 1e12:.0f} ps",
          flush=True)
    src = (f"schematic blocks at {corner}, linearised loop at N = {RATIO}, band {rng['band']}: ring "
           f"{rng['run']}, pump {pump['run']}, filter {d_filter}")
    spice.figure("bw_mhz", bw, src)
    spice.figure("pm_deg", pm, src)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "loopgain")
