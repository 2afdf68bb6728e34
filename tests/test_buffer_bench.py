"""Tests of the buffer bench's mismatch draw and duty"""

import importlib.util
import pathlib
import re

import numpy as np
import pytest

from akerin.spice import SimError

_PATH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "buffer.py"
_spec = importlib.util.spec_from_file_location("buffer_bench", _PATH)
buf = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(buf)

NET = """* cells
.subckt inv vdd vss a y
Nn y a vss vss nmos_lvt l=20n nfin=1
Np y a vdd vdd pmos_lvt l=20n nfin=1
Cw y vss {cwire}
.ends inv
"""


def shifts(text):
    return [float(m) for m in re.findall(r"delvtrand=(\S+)", text)]


def test_every_transistor_and_nothing_else():
    out, n = buf.with_mismatch(NET, np.random.default_rng(1))
    assert n == 2 and len(shifts(out)) == 2
    assert "Cw y vss {cwire}\n" in out and ".subckt inv vdd vss a y\n" in out


def test_seeded_draw_repeats_and_differs_between_seeds():
    a, _ = buf.with_mismatch(NET, np.random.default_rng(7))
    b, _ = buf.with_mismatch(NET, np.random.default_rng(7))
    c, _ = buf.with_mismatch(NET, np.random.default_rng(8))
    assert a == b and a != c


def test_spread_is_the_stated_sigma():
    big = ".subckt x vdd vss\n" + "".join(
        f"Nn{k} d g vss vss nmos_lvt l=20n nfin=1\n" for k in range(4000)) + ".ends x\n"
    out, n = buf.with_mismatch(big, np.random.default_rng(3))
    s = np.array(shifts(out))
    assert n == 4000 and s.size == 4000
    assert np.std(s) == pytest.approx(0.012, rel=0.05)
    assert abs(np.mean(s)) < 0.001


def test_unhandled_netlists_raise():
    with pytest.raises(SimError):
        buf.with_mismatch(".subckt x\nCw a b 1f\n.ends x\n", np.random.default_rng(1))
    with pytest.raises(SimError):
        buf.with_mismatch(".subckt x\nNn d g s b nmos_lvt\n+ l=20n nfin=1\n.ends x\n",
                          np.random.default_rng(1))


# --- duty over the bench's own windows ---------------------------------------------------------

VDD = 0.7


def out_from_source(vdd, high_trim=None):
    """The pin as the deck makes it: the complement of the ck source's PWL (one inversion, none in the
    path). high_trim: {frequency: seconds} taken off every high pulse of the pin at that frequency, by
    moving the source's rising edge earlier."""
    pwl, windows, _ = buf.ck_pwl(vdd)
    v = np.array(pwl.split(), dtype=float)
    t, src = v[0::2], v[1::2]
    # after the first point, each cycle is four points: fall, low, rise start, rise end
    freqs = [f for f, n_run, _ in buf.PLAN for _ in range(n_run)]
    assert len(t) == 1 + 4 * len(freqs)
    for k, f in enumerate(freqs):
        trim = (high_trim or {}).get(f, 0.0)
        t[1 + 4 * k + 2] -= trim
        t[1 + 4 * k + 3] -= trim
    fine = np.arange(0.0, t[-1], 0.1e-12)
    return fine, vdd - np.interp(fine, t, src), windows


def test_windows_lie_at_the_end_of_each_stretch():
    _, windows, t_stop = buf.ck_pwl(VDD)
    assert [w[0] for w in windows] == [f for f, _, _ in buf.PLAN]
    t = buf.T_CK0
    for (f, n_run, n_meas), (wf, a, b) in zip(buf.PLAN, windows):
        t += n_run / f
        assert b == pytest.approx(t, abs=1e-15)
        assert b - a == pytest.approx(n_meas / f, rel=1e-9)
    assert t_stop == pytest.approx(t, abs=1e-15)


def test_ideal_source_reads_fifty_percent():
    t, out, windows = out_from_source(VDD)
    for f, du in buf.window_duties(t, out, windows, VDD):
        assert du == pytest.approx(50.0, abs=0.05)


@pytest.mark.parametrize("trims", [{3.75e9: 20e-12, 5.0e9: 10e-12}, {3.75e9: 10e-12, 5.0e9: 20e-12}])
def test_shortened_high_pulses_give_their_duty_at_each_frequency(trims):
    # 20 ps off a 133.3 ps high at 3.75 GHz is 42.5%; 10 ps off 100 ps at 5 GHz is 45%; and swapped.
    t, out, windows = out_from_source(VDD, trims)
    got = dict(buf.window_duties(t, out, windows, VDD))
    for f, trim in trims.items():
        assert got[f] == pytest.approx(100.0 * (0.5 / f - trim) * f, abs=0.05)


def test_duty_of_a_flat_or_garbled_output_raises():
    t, out, windows = out_from_source(VDD)
    with pytest.raises(ValueError):
        buf.window_duties(t, np.zeros_like(out), windows, VDD)
    out[len(out) // 2] = np.nan
    with pytest.raises(ValueError):
        buf.window_duties(t, out, windows, VDD)
