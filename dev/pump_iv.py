"""Akerin pump current table at the corner."""

import sys

import numpy as np

sys.path.insert(0, ".")
from akerin import pumpchar, spice  # noqa: E402


def main():
    levels = np.array([0.20, 0.25, 0.30, 0.35, 0.40, 0.45])
    for code in (3, 7):
        print(f"# pump code {code}: up and dn current against vctrl", flush=True)
        r = pumpchar.iv(code, levels=levels)
        for v, up, dn in zip(r["vctrl"], r["i_up"], r["i_dn"]):
            print(f"# {v:.3f} V: up {up * 1e6:7.3f} uA, dn {dn * 1e6:7.3f} uA, "
                  f"up/dn - 1 = {100 * (up / dn - 1):+.2f}%", flush=True)
        spice.figure(f"mismatch_pct_code{code}", 100 * float(np.max(np.abs(r["i_up"] / r["i_dn"] - 1))),
                     f"schematic, run {r['run'].name}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "pump_iv")
