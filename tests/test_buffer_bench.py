"""Tests of the buffer bench's mismatch draw (benches/buffer.py: with_mismatch): every transistor line
and nothing else gets one delvtrand, the draw repeats for a seed and differs between seeds, its spread
is the stated sigma (a factor of 2 fails), and a netlist it can't handle must raise."""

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
