"""Tests of the bias spread script's seeding and statistics (dev/bias_mismatch.py)."""

import importlib.util
import pathlib

import numpy as np
import pytest

from akerin.spice import SimError

_PATH = pathlib.Path(__file__).resolve().parents[1] / "dev" / "bias_mismatch.py"
_spec = importlib.util.spec_from_file_location("bias_mismatch", _PATH)
bm = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bm)

BLOCK = """* title
.subckt akerin_bias vdd vss a b
Nx1 a b vss vss nmos_lvt l=40n nfin=1      $ comment with nfin=9
Nx2 a b vss vss nmos_lvt l=40n nfin=2
R1 a b {1k*rspread}
.ends akerin_bias
"""


def table(iu, i0, vm, t=None):
    t = np.linspace(0.0, 120e-9, 1201) if t is None else t
    tab = {"time": t}
    for s in range(bm.N_SEEDS):
        tab[f"i(vcp{s})"] = np.full_like(t, iu[s])
        tab[f"i(vvc{s})"] = np.full_like(t, i0[s])
        tab[f"v(vmid{s})"] = np.full_like(t, vm[s])
    return tab


# seeding
def test_every_transistor_gets_its_own_draw_outside_the_comment():
    text, n = bm.seeded(BLOCK, np.random.default_rng(1), "_s0")
    assert n == 2
    lines = [ln for ln in text.splitlines() if ln.startswith("N")]
    assert all(ln.split()[-1].startswith("delvtrand=") for ln in lines)
    assert "$" not in "".join(lines)
    draws = [float(ln.split("delvtrand=")[1]) for ln in lines]
    assert draws[0] != draws[1]
    assert ".subckt akerin_bias_s0" in text and ".ends akerin_bias_s0" in text


def test_same_seed_same_draws():
    a, _ = bm.seeded(BLOCK, np.random.default_rng(7), "_s0")
    b, _ = bm.seeded(BLOCK, np.random.default_rng(7), "_s0")
    assert a == b


def test_block_without_transistors_fails():
    with pytest.raises(SimError):
        bm.seeded(".subckt akerin_bias a\nR1 a 0 1k\n.ends\n", np.random.default_rng(1), "_s0")


# known answer, both orders of unequal values
@pytest.mark.parametrize("flip", [False, True])
def test_mean_and_sigma_known_answer(flip):
    iu = np.where(np.arange(bm.N_SEEDS) % 2 == 0, 4.4e-6, 3.6e-6)
    iu = iu[::-1] if flip else iu
    vm = np.where(np.arange(bm.N_SEEDS) % 2 == 0, 0.335, 0.325)
    res = bm.spread(table(iu, 22 * iu, vm), 0.7)
    mean, sigma = res["iu_ua"]
    assert mean == pytest.approx(4.0, rel=1e-6)
    assert sigma == pytest.approx(100 * np.std(iu, ddof=1) / 4e-6, rel=1e-6)
    assert res["i0_ua"][0] == pytest.approx(88.0, rel=1e-6)
    assert res["vmid_mv"][1] == pytest.approx(1e3 * np.std(vm, ddof=1), rel=1e-6)
    assert res["vmid_offset_mv"][0] == pytest.approx(330.0 - 325.5, abs=1e-6)


def test_run_too_short_for_the_window_fails():
    t = np.linspace(0.0, 50e-9, 501)
    ones = np.ones(bm.N_SEEDS)
    with pytest.raises(SimError):
        bm.spread(table(4e-6 * ones, 88e-6 * ones, 0.33 * ones, t), 0.7)


def test_missing_seed_column_fails():
    ones = np.ones(bm.N_SEEDS)
    tab = table(4e-6 * ones, 88e-6 * ones, 0.33 * ones)
    del tab["v(vmid3)"]
    with pytest.raises(KeyError):
        bm.spread(tab, 0.7)
