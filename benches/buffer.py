#!/usr/bin/env python3
"""Buffer bench: duty cycle at the output pin (akerin_outbuf into 20 fF) under threshold mismatch.

The buffer is driven as in the product, by the selector (akerin_selector) with the VCO side chosen, so the
figure is the duty of the whole path after the oscillator: the selector's gate NANDs and the four
buffer stages. Transistors, at the corner that signoff hands this script.
  - ck: a 50% clock from a PWL source with 20 ps edges behind an inverter written here (the VCO
    output restorer: 4 NMOS and 5 PMOS fins, 5/4 because the kit's PMOS is ~10% weaker, which puts ck
    at 50.0% at tt), 3.75 GHz first and then 5.0 GHz in the same run.
  - ref: three 250 ps pulses at the start (to walk the selector through its handover to the VCO side),
    then held low; supplies ramp from 0 in 50 ps; sel_vco high, rst_n released at 0.1 ns, both behind 1 kOhm with 20 ps edges.
  - out loaded by 20 fF.
Mismatch: every transistor instance of the two blocks gets a threshold shift delvtrand drawn from a
normal distribution of 12 mV sigma; seed s draws with numpy's default generator seeded SEED0 + s, in
the order of the device lines of the cell netlist. The bench's own source inverter has none.

Figures: duty_pct, once per seed and frequency (2 x N_SEEDS values), each the mean over the measured
whole periods at vdd/2 of out. Also printed (no row): duty_nominal_pct at each frequency, without
mismatch. Exits non-zero when a simulation or a measurement fails.
"""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akerin import measure, spice  # noqa: E402

N_SEEDS = 30          # mismatch seeds
SEED0 = 4000          # seed s uses SEED0 + s
SIGMA_VT = 0.012      # threshold mismatch per instance, volts
EDGE = 20e-12         # edge time of every bench source
C_LOAD = "20f"        # output pin load
T_STEP = 1e-12        # maximum time step
T_CK0 = 0.15e-9       # first ck edge
# (frequency, cycles run, cycles measured at the end of that stretch)
PLAN = ((3.75e9, 10, 5), (5.0e9, 8, 5))
REF_PULSES = (0.2e-9, 0.45e-9, 0.7e-9)   # ref rising edges; 125 ps high each

_DEVICE = re.compile(r"^(N\S+)(\s.*)$", re.IGNORECASE)


def with_mismatch(net_text, rng):
    """The cell netlist with a delvtrand on every transistor line (continuation lines are kept whole)."""
    lines = net_text.splitlines()
    out = []
    n = 0
    for k, ln in enumerate(lines):
        m = _DEVICE.match(ln)
        if m and not (k + 1 < len(lines) and lines[k + 1].startswith("+")):
            ln = f"{ln} delvtrand={rng.normal(0.0, SIGMA_VT):.6e}"
            n += 1
        elif m:
            raise spice.SimError(f"device line continues on the next line, not handled: {ln}")
        out.append(ln)
    if n == 0:
        raise spice.SimError("no transistor found in the cell netlist")
    return "\n".join(out) + "\n", n


def ck_pwl(vdd):
    """ck source: the complement of the clock (the deck's inverter restores it); and each stretch's window."""
    pts = [(0.0, vdd)]
    t = T_CK0
    windows = []
    for f, n_run, n_meas in PLAN:
        tp = 1.0 / f
        start = t
        for _ in range(n_run):
            pts += [(t, vdd), (t + EDGE, 0.0), (t + tp / 2, 0.0), (t + tp / 2 + EDGE, vdd)]
            t += tp
        # the source's falling edge is out's rising edge (one inversion here, none in the path)
        windows.append((f, start + (n_run - n_meas) * tp, t))
    return " ".join(f"{a:.6e} {b:.4f}" for a, b in pts), windows, t


def deck(hdr, net, vdd, table):
    ck, windows, t_stop = ck_pwl(vdd)
    ref = [(0.0, 0.0)]
    for r in REF_PULSES:
        ref += [(r, 0.0), (r + EDGE, vdd), (r + 125e-12, vdd), (r + 125e-12 + EDGE, 0.0)]
    ref = " ".join(f"{a:.6e} {b:.4f}" for a, b in ref)
    text = f"""* buffer bench: duty at the output pin
.include {hdr}
.include {net}
.options method=trap

* supplies ramp up from 0 in 50 ps: a power-up that the reset holds, in place of an operating point
* that the latches' keepers make bistable (it fails at ss_cold)
Vdrv vdrv 0 pwl(0 0 50p {{vdd}})
Vdd  vdd  0 pwl(0 0 50p {{vdd}})
Vcki cki 0 pwl({ck})
Ncs_n ck cki 0    0    nmos_lvt l=20n nfin=4
Ncs_p ck cki vdrv vdrv pmos_lvt l=20n nfin=5
Vref refs 0 pwl({ref})
Rref refs ref 1k
Vrst rsts 0 pwl(0 0 0.1n 0 0.12n {{vdd}})
Rrst rsts rst_n 1k
Vsel sels 0 {{vdd}}
Rsel sels sel_vco 1k

xsel vdd 0 ref ck sel_vco rst_n selout akerin_selector
xbuf vdd 0 selout out akerin_outbuf
Cload out 0 {C_LOAD}

.tran 0.5p {t_stop + 50e-12:.4e} 0 {T_STEP:.1e}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata {table} v(out)
.endc
.end
"""
    return text, windows


def duties(d, windows, vdd):
    w = spice.read_table(d / "buf.txt", ["time", "v(out)"])
    t, v = w["time"], w["v(out)"]
    res = []
    for f, a, b in windows:
        m = (t >= a - 30e-12) & (t <= b + 30e-12)
        res.append((f, measure.duty(t[m], v[m], vdd / 2)))
    return res


def main():
    hdr, net = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    corner = spice.corner_param("corner", "tt")
    net_text = pathlib.Path(net).read_text()
    # nominal, no mismatch
    name = f"buffer-{corner}-nominal"
    text, windows = deck(hdr, net, vdd, "buf.txt")
    d, _ = spice.run(text, name)
    for f, du in duties(d, windows, vdd):
        spice.figure("duty_nominal_pct", du, f"schematic, no mismatch, {f/1e9:.2f} GHz, run {d}")
    worst = 0.0
    for s in range(N_SEEDS):
        rng = np.random.default_rng(SEED0 + s)
        name = f"buffer-{corner}-seed{SEED0 + s}"
        mm, n = with_mismatch(net_text, rng)
        wd = spice.workdir(name)
        (wd / "cells_mismatch.spice").write_text(mm)
        text, windows = deck(hdr, str(wd / "cells_mismatch.spice"), vdd, "buf.txt")
        d, _ = spice.run(text, name)
        for f, du in duties(d, windows, vdd):
            worst = max(worst, abs(du - 50.0))
            spice.figure("duty_pct", du, f"schematic, seed {SEED0 + s} ({n} instances, "
                                        f"{SIGMA_VT*1e3:.0f} mV), {f/1e9:.2f} GHz, run {d}")
    print(f"# worst |duty - 50| over {N_SEEDS} seeds: {worst:.2f} %", flush=True)


if __name__ == "__main__":
    spice.bench_main(main, "buffer")
