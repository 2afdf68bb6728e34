"""The `vco` bench: Akerin's VCO on transistors (bias + VCO + its ck loads), one corner.

Prints, each after a line naming its run (schematic):
  f_low_ghz       band 0 at vctrl = 0.20 V                    (row vco_low)
  f_high_ghz      band 7 at vctrl = 0.45 V                    (row vco_high)
  overlap_pct     each adjacent pair k, k+1: 100*(fmax(k) - fmin(k+1))/fmin(k+1) over 0.20..0.45 V
  f_vmid_b0_ghz, f_vmid_b7_ghz   bands 0 and 7 at the bias block's measured vmid (corner spread K)
  kvco_ghz_per_v  each band, slope at vmid (central difference over vmid +- 60 mV)
  tune_up_pct, tune_dn_pct       each band, f(0.45)/f(vmid) - 1 and 1 - f(0.20)/f(vmid)
  step_pct        each adjacent pair, f(k+1)/f(k) - 1 at vmid
  dr2_margin_pct  each band: min(tune_up, tune_dn) - (half its larger adjacent step + 1/64 + 2%)
  vmid_v          the bias block's vmid (hold = 1)
  p_vco_mw        the VCO's own supply power at the tuning point nearest 5.0 GHz
Exits non-zero when a simulation or a measurement fails.
"""

import sys

import numpy as np

sys.path.insert(0, ".")
from akerin import measure as ms  # noqa: E402
from akerin import spice, vcochar  # noqa: E402

LOCK_LO, LOCK_HI = 0.20, 0.45
ONE_COUNT = 100.0 / 64.0


def figures(tab):
    """(name, value) pairs of the bench's figures from a tuning table."""
    v, f, vm = tab["vctrl"], tab["f_ghz"], tab["vmid"]
    n = f.shape[0]
    lock = (v >= LOCK_LO - 1e-9) & (v <= LOCK_HI + 1e-9)
    fv = np.array([vcochar.at(tab, b, vm) for b in range(n)])
    out = [("vmid_v", vm),
           ("f_low_ghz", vcochar.at(tab, 0, LOCK_LO)),
           ("f_high_ghz", vcochar.at(tab, n - 1, LOCK_HI))]
    for k in range(n - 1):
        out.append(("overlap_pct", ms.overlap_pct(f[k, lock].max(), f[k + 1, lock].min())))
    out += [("f_vmid_b0_ghz", fv[0]), ("f_vmid_b7_ghz", fv[n - 1])]
    dv = 0.06
    for b in range(n):
        out.append(("kvco_ghz_per_v", (vcochar.at(tab, b, vm + dv) - vcochar.at(tab, b, vm - dv)) / (2 * dv)))
    up = [100 * (vcochar.at(tab, b, LOCK_HI) / fv[b] - 1) for b in range(n)]
    dn = [100 * (1 - vcochar.at(tab, b, LOCK_LO) / fv[b]) for b in range(n)]
    out += [("tune_up_pct", x) for x in up] + [("tune_dn_pct", x) for x in dn]
    step = [100 * (fv[k + 1] / fv[k] - 1) for k in range(n - 1)]
    out += [("step_pct", x) for x in step]
    for b in range(n):
        adj = max(step[b - 1] if b > 0 else 0.0, step[b] if b < n - 1 else 0.0)
        out.append(("dr2_margin_pct", min(up[b], dn[b]) - (adj / 2 + ONE_COUNT + 2.0)))
    k5 = np.unravel_index(np.argmin(np.abs(f - 5.0)), f.shape)
    out.append(("p_vco_mw", tab["p_mw"][k5]))
    return out


def main():
    tab = vcochar.measure()
    src = f"schematic, run {tab['run']}"
    print((tab["run"] / "tuning.txt").read_text(), end="", flush=True)
    for name, value in figures(tab):
        spice.figure(name, value, src)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "vco")
