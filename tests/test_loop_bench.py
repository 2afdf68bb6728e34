"""Tests of the loop bench's own measurement code (benches/loop.py): analyse, kvco_hz_per_v, ratio_codes."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

VDD = 0.7
TREF = loop.TREF


def square(t, period, delay):
    """0/VDD square wave of the given period, rising at delay + k*period (edges one sample wide)."""
    ph = np.mod(t - delay, period) / period
    return np.where(ph < 0.5, VDD, 0.0)


def run_table(fb_delay, n_cycles=14, n=16, i_supply=-1e-3):
    """A loop run's table: ref at 312.5 MHz, fb the same delayed by fb_delay, ck at n x fref."""
    t = np.arange(0.0, n_cycles * TREF, 0.25e-12)
    t0 = 0.3e-9
    return {
        "time": t,
        "v(ref)": square(t, TREF, t0),
        "v(fb)": square(t, TREF, t0 + fb_delay),
        "v(ck)": square(t, TREF / n, t0 + fb_delay - 1e-12),
        "i(Vdd)": np.full_like(t, i_supply),
    }


def test_analyse_known_lag():
    fig = loop.analyse(run_table(13e-12), VDD)
    assert fig["phase_error_ps"] == pytest.approx(13.0, abs=0.3)
    assert np.all(fig["errors"] > 0)           # fb late reads positive
    assert fig["count_error"] == 0
    assert fig["power_mw"] == pytest.approx(0.7, rel=1e-3)


def test_analyse_known_lead_has_negative_errors():
    fig = loop.analyse(run_table(-21e-12), VDD)
    assert fig["phase_error_ps"] == pytest.approx(21.0, abs=0.3)
    assert np.all(fig["errors"] < 0)


def test_analyse_counts_a_wrong_ratio():
    tab = run_table(5e-12, n=15)                # the ring at 15 x fref against N = 16
    fig = loop.analyse(tab, VDD)
    assert fig["count_error"] == 1


def test_analyse_too_short_or_missing_fails():
    with pytest.raises(ValueError):
        loop.analyse(run_table(5e-12, n_cycles=5), VDD)
    tab = run_table(5e-12)
    del tab["v(ck)"]
    with pytest.raises(KeyError):
        loop.analyse(tab, VDD)


def test_kvco_slope_known_and_band_picked():
    x = np.array([0.2, 0.3, 0.4])
    table = {"vctrl": x, "f_ghz": np.array([[3.0, 4.0, 5.0], [4.0, 6.0, 8.0]])}
    assert loop.kvco_hz_per_v(table, 0, 0.33) == pytest.approx(10e9)
    assert loop.kvco_hz_per_v(table, 1, 0.33) == pytest.approx(20e9)


def test_kvco_flat_or_falling_fails():
    table = {"vctrl": np.array([0.2, 0.3, 0.4]), "f_ghz": np.array([[5.0, 4.0, 3.0]])}
    with pytest.raises(ValueError):
        loop.kvco_hz_per_v(table, 0, 0.3)


def test_ratio_codes():
    assert loop.ratio_codes(16) == {"m4": 1, "s1": 0, "s0": 0}
    assert loop.ratio_codes(13) == {"m4": 0, "s1": 0, "s0": 1}
    assert loop.ratio_codes(14) == {"m4": 0, "s1": 1, "s0": 0}
    for bad in (11, 17):
        with pytest.raises(ValueError):
            loop.ratio_codes(bad)
