"""Akerin dump node with up or dn alone on, code 7, over mismatch seeds."""

import sys
import time

import numpy as np

sys.path.insert(0, ".")
from akerin import pumpchar, spice  # noqa: E402

CODE = 7
N_SEEDS = 30
SEED0 = 7300
# The follower's finite gain leaves dump 17 to 34 mV from vctrl at code 7 (ss_cold, nominal) and its
# offset adds about 10 mV sigma; a tail under the idle side's current lets the node run 0.15 to 0.37 V
# away.
MAX_ERROR_V = 0.08
# Newton's first try may meet a singular matrix at any of a device's internal nodes before gmin
# stepping finds the operating point (check_op_log voids one after it).
SINGULAR_AT_OP = r"singular matrix:\s+check nodes? n\.\S+#\w+\b"


def main():
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    corner = spice.corner_param("corner", "corner")
    net_text = open(netlist).read()
    for cell in ("akerin_bias", "akerin_cp"):
        if f".subckt {cell}" not in net_text.lower():
            raise spice.SimError(f"the cell netlist has no {cell}")
    levels = np.array([0.20, 0.25, 0.30, 0.35, 0.40, 0.45])

    # Power up the nominal cells once: every seed starts from their state
    up, _ = pumpchar.deck(levels, CODE, vdd, header, "cells.sp", powerup=True)
    folder, _ = spice.run(up, "dump-powerup", inputs={"cells.sp": net_text})
    state = pumpchar.last_state(spice.read_table(folder / "state.tsv"))
    text, windows = pumpchar.deck(levels, CODE, vdd, header, "cells.sp", state=state)
    print(f"# dump: code {CODE}, {N_SEEDS} seeds, up alone then dn alone at "
          f"{' '.join(f'{x:.3f}' for x in levels)} V", flush=True)

    # Run the nominal cells, then every seed
    err = []
    for s in [None] + list(range(N_SEEDS)):
        t0 = time.time()
        if s is None:
            cells, n, name = net_text, 0, "dump-nominal"
        else:
            cells, n = pumpchar.with_mismatch(net_text, np.random.default_rng(SEED0 + s))
            name = f"dump-seed{SEED0 + s}"
        folder, log = spice.run(text, name, allow=(SINGULAR_AT_OP,), inputs={"cells.sp": cells})
        spice.check_op_log(log)
        tab = spice.read_table(folder / "iv.tsv", ["time", "i(Vvc)", "v(vctrl)", "v(xcp.dump)"])
        e_up, e_dn = pumpchar.dump_errors(tab, windows, levels)
        i_up, i_dn = pumpchar.currents(tab, windows, levels)
        if s is None:
            i_nominal = np.concatenate([i_up, i_dn])
        elif np.any(np.concatenate([i_up, i_dn]) < 0.5 * i_nominal):
            raise spice.SimError(f"{name}: the pump gives under half the nominal current (up "
                                 f"{' '.join(f'{x * 1e6:.2f}' for x in i_up)} uA, dn "
                                 f"{' '.join(f'{x * 1e6:.2f}' for x in i_dn)} uA)")
        label = "nominal" if s is None else f"seed {SEED0 + s}"
        print(f"# {label}: dump - vctrl up alone {' '.join(f'{x * 1e3:+6.1f}' for x in e_up)} mV, "
              f"dn alone {' '.join(f'{x * 1e3:+6.1f}' for x in e_dn)} mV; "
              f"up {' '.join(f'{x * 1e6:.2f}' for x in i_up)} uA, dn {' '.join(f'{x * 1e6:.2f}' for x in i_dn)} uA "
              f"({n} instances, {time.time() - t0:.0f} s)", flush=True)
        if s is not None:
            err.append(np.concatenate([e_up, e_dn]))
    src = f"schematic, {N_SEEDS} seeds {SEED0}..{SEED0 + N_SEEDS - 1} of 12 mV delvtrand, code {CODE}, {corner}"
    worst = []
    for j, (mean, sigma, largest, w) in enumerate(pumpchar.dump_spread(np.array(err) * 1e3)):
        phase = "up alone" if j < levels.size else "dn alone"
        worst.append(w)
        print(f"# {phase} at {levels[j % levels.size]:.3f} V: mean {mean:+.1f} mV, sigma {sigma:.1f} mV, "
              f"largest {largest:.1f} mV, |mean| + 3 sigma {w:.1f} mV", flush=True)
    spice.figure("dump_error_mv", max(worst), src)
    if max(worst) > MAX_ERROR_V * 1e3:
        raise spice.SimError(f"the dump node runs {max(worst):.1f} mV from vctrl at 3 sigma "
                             f"(at most {MAX_ERROR_V * 1e3:.0f} mV)")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "dump")
