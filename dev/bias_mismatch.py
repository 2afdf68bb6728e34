#!/usr/bin/env python3
"""Akerin bias mismatch spread."""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akerin import spice  # noqa: E402

SIGMA_VT = 0.012
N_SEEDS = 30
SEED0 = 7000
T_STOP = 120e-9
T_MEAS = (100e-9, 119e-9)
_DEVICE = re.compile(r"^(N\S+)(\s[^$]*?)\s*(\$.*)?$")


def seeded(block_text, rng, suffix):
    """The bias subcircuit renamed with `suffix`, a delvtrand on every transistor instance."""
    out, n = [], 0
    for line in block_text.splitlines():
        if line.startswith("+"):
            raise spice.SimError(f"continued line not handled: {line}")
        m = _DEVICE.match(line)
        if m:
            line = f"{m.group(1)}{m.group(2)} delvtrand={rng.normal(0.0, SIGMA_VT):.6e}"
            n += 1
        out.append(line)
    text = "\n".join(out).replace("akerin_bias", f"akerin_bias{suffix}")
    if n == 0:
        raise spice.SimError("no transistor found in the bias block")
    return text + "\n", n


def deck(hdr, block_text):
    """One power-up run with N_SEEDS seeded copies of the bias block side by side."""
    subs, rows, probes = [], [], []
    for s in range(N_SEEDS):
        text, n = seeded(block_text, np.random.default_rng(SEED0 + s), f"_s{s}")
        subs.append(text)
        rows += [f"xb{s} vdd 0 en en vbn{s} vbp{s} cp{s} vc{s} vmid{s} akerin_bias_s{s}",
                 f"Vcp{s} cp{s} dcp{s} 0", f"Ndcp{s} dcp{s} dcp{s} 0 0 nmos_lvt l=40n nfin=4",
                 f"Vvc{s} vc{s} dvc{s} 0", f"Ndvc{s} dvc{s} dvc{s} 0 0 nmos_lvt l=40n nfin=24"]
        probes += [f"i(Vcp{s})", f"i(Vvc{s})", f"v(vmid{s})", f"v(vbn{s})"]
    body = "\n".join(subs + rows)
    return f"""Akerin bias spread over {N_SEEDS} mismatch seeds
.include {hdr}
{body}
Vdd vdd 0 pwl(0 0 0.2n {{vdd}})
Ven ens 0 pwl(0 0 0.2n {{vdd}})
Ren ens en 1k
Cen en 0 20f
.options method=trap
.tran 1p {T_STOP:.3e} 0 20p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata spread.txt v(en) {' '.join(probes)}
.endc
.end
""", n


def spread(tab, vdd):
    """Per-seed I_u, I0 and vmid averaged over T_MEAS; their means and sigmas."""
    t = tab["time"]
    win = (t >= T_MEAS[0]) & (t <= T_MEAS[1])
    if win.sum() < 3:
        raise spice.SimError("too few points in the measuring window")
    iu = np.array([tab[f"i(vcp{s})"][win].mean() for s in range(N_SEEDS)])
    i0 = np.array([tab[f"i(vvc{s})"][win].mean() for s in range(N_SEEDS)])
    vm = np.array([tab[f"v(vmid{s})"][win].mean() for s in range(N_SEEDS)])
    start = []
    for s in range(N_SEEDS):
        i = tab[f"i(vvc{s})"]
        late = np.nonzero(np.abs(i - i[win].mean()) > 0.05 * abs(i[win].mean()))[0]
        start.append(t[late[-1]] * 1e9 if late.size else 0.0)
    print(f"# slowest start: seed {SEED0 + int(np.argmax(start))}, I0 within 5% after {max(start):.1f} ns",
          flush=True)
    return {"iu_ua": (iu.mean() * 1e6, 100 * iu.std(ddof=1) / iu.mean()),
            "i0_ua": (i0.mean() * 1e6, 100 * i0.std(ddof=1) / i0.mean()),
            "vmid_mv": (vm.mean() * 1e3, 1e3 * vm.std(ddof=1)),
            "vmid_offset_mv": ((vm.mean() - 0.465 * vdd) * 1e3, 1e3 * vm.std(ddof=1))}


def main():
    hdr, net = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    block = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else net)
    text, n = deck(hdr, block.read_text())
    print(f"# bias spread: {block}, {N_SEEDS} seeds from {SEED0}, {n} instances a copy", flush=True)
    d, _ = spice.run(text, "bias_spread")
    print(f"# bias spread: run {d}", flush=True)
    names = ["time"] + [f"{k}({x}{s})" for s in range(N_SEEDS) for k, x in (("i", "vcp"), ("i", "vvc"))]
    tab = {k.lower(): v for k, v in spice.read_table(d / "spread.txt").items()}
    for name in names:
        if name.lower() not in tab:
            raise spice.SimError(f"missing column {name}")
    for name, (mean, sigma) in spread(tab, vdd).items():
        unit = "%" if name.endswith("_ua") else "mV"
        print(f"# {name}: mean {mean:.4g}, sigma {sigma:.3g} {unit}", flush=True)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "bias spread")
