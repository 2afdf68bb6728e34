"""Tests of the loop-gain bench's own code (benches/loopgain.py): the band the search keeps, the lock
point in it, the linearised loop, and the bench's figures and stops."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loopgain  # noqa: E402
from akerin import spice  # noqa: E402

TARGET = 5.0e9
LIMITS = (64, 56, 76)


def test_search_limits_read_from_the_rtl():
    assert loopgain.search_limits() == LIMITS


def test_search_limits_of_a_missing_file_fail(tmp_path):
    with pytest.raises(ValueError):
        loopgain.search_limits(tmp_path / "akerin_bandcal.sv")


@pytest.mark.parametrize("f5, kept", [(4.8e9, 5), (4.6e9, 6)])
def test_select_band_keeps_the_nearer_of_the_pair(f5, kept):
    # band 5 under the target, band 6 at 5.3 GHz over it
    f = {4: 4.1e9, 5: f5, 6: 5.3e9, 7: 6.2e9}
    assert loopgain.select_band(f, TARGET, LIMITS) == kept
    assert loopgain.select_band(dict(reversed(list(f.items()))), TARGET, LIMITS) == kept


def test_select_band_takes_the_farther_band_when_only_it_passes():
    # a 30% step: band 5 reads 54.4 of 64 (fails, 9.6 off), band 6 reads 74.9 (passes, 10.9 off)
    f = {4: 3.5e9, 5: 4.25e9, 6: 5.85e9, 7: 7.0e9}
    assert loopgain.select_band(f, TARGET, LIMITS) == 6


def test_select_band_at_the_top_band_and_with_no_band_passing():
    f = {4: 3.4e9, 5: 3.9e9, 6: 4.3e9, 7: 4.7e9}
    assert loopgain.select_band(f, TARGET, LIMITS) == 7        # 60.2 of 64 passes
    f[7] = 4.2e9 * 1.02
    f[6] = 4.2e9
    with pytest.raises(ValueError, match="no band passes"):
        loopgain.select_band(f, TARGET, LIMITS)


def test_select_band_fails_when_the_pair_lies_outside_the_run():
    f = {4: 5.1e9, 5: 5.9e9, 6: 6.8e9, 7: 7.9e9}             # band 3 may be the nearer
    with pytest.raises(ValueError, match="outside bands 4..7"):
        loopgain.select_band(f, TARGET, LIMITS)
    f = {3: 3.0e9, 4: 3.5e9, 5: 4.0e9, 6: 4.5e9}              # band 7 may be the nearer
    with pytest.raises(ValueError, match="outside bands 3..6"):
        loopgain.select_band(f, TARGET, LIMITS)


@pytest.mark.parametrize("f", [
    {4: 4.1e9, 5: 4.8e9, 7: 6.2e9},                           # a band missing
    {4: 4.1e9, 5: 5.3e9, 6: 4.8e9, 7: 6.2e9},                 # not rising
    {4: 4.1e9, 5: float("nan"), 6: 5.3e9, 7: 6.2e9},
    {4: 4.1e9},
])
def test_select_band_garbled_input_fails(f):
    with pytest.raises(ValueError):
        loopgain.select_band(f, TARGET, LIMITS)


def test_lock_point_known_answer():
    v, kvco = loopgain.lock_point([0.3255, 0.45], [4.6e9, 5.6e9], TARGET)
    assert kvco == pytest.approx(1.0e9 / 0.1245)
    assert v == pytest.approx(0.3255 + 0.4 * 0.1245)
    v, _ = loopgain.lock_point([0.20, 0.3255], [4.5e9, 5.5e9], TARGET)
    assert v == pytest.approx(0.20 + 0.5 * 0.1255)


@pytest.mark.parametrize("levels, f", [
    ([0.3255, 0.45], [5.1e9, 5.6e9]),                         # the target under the levels
    ([0.3255, 0.45], [4.1e9, 4.6e9]),                         # and over them
    ([0.45, 0.3255], [4.6e9, 5.6e9]),                         # levels falling
    ([0.3255, 0.45], [5.6e9, 4.6e9]),                         # tuning falling
    ([0.3255], [5.0e9]),
])
def test_lock_point_outside_or_garbled_fails(levels, f):
    with pytest.raises(ValueError):
        loopgain.lock_point(levels, f, TARGET)


def test_loop_gain_known_answer():
    # C2 far under C1 and the zero far under fc: |L| = Icp Kvco R / (N w), so fc = Icp Kvco R / (2 pi N)
    # = 6.366 MHz; the margin is atan(w R C1) less the half period of delay, 86.05 deg
    bw, pm = loopgain.loop_gain(16e-6, 8e9, 5e3, 1e-9, 1e-18, 0.0, ratio=16)
    assert bw == pytest.approx(6.3662, rel=1e-3)
    assert pm == pytest.approx(89.714 - 3.667, abs=0.02)


def test_loop_gain_takes_the_vtoi_pole_and_c2():
    _, pm0 = loopgain.loop_gain(16e-6, 8e9, 5e3, 20e-12, 0.67e-12, 0.0)
    _, pm1 = loopgain.loop_gain(16e-6, 8e9, 5e3, 20e-12, 0.67e-12, 200e-12)
    bw2, pm2 = loopgain.loop_gain(16e-6, 8e9, 5e3, 2e-12, 0.67e-12, 200e-12)
    assert 0.3 < pm0 - pm1 < 1.0                              # atan(2 pi fc tau) at about 7 MHz
    assert pm2 < 30 < pm1                                     # C1 a tenth: the zero above fc
    assert bw2 > 7


@pytest.mark.parametrize("args", [
    (0.0, 8e9, 5e3, 20e-12, 0.67e-12, 200e-12),
    (16e-6, -8e9, 5e3, 20e-12, 0.67e-12, 200e-12),
    (16e-6, 8e9, float("nan"), 20e-12, 0.67e-12, 200e-12),
    (16e-6, 8e9, 5e3, 20e-12, 0.67e-12, -1e-12),
])
def test_loop_gain_garbled_input_fails(args):
    with pytest.raises(ValueError):
        loopgain.loop_gain(*args)


def fake_bench(monkeypatch, f_vmid, f_low=None):
    """The bench's runs replaced by made-up tables at tt; returns the list of ring runs asked for."""
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    asked = []

    def measure(levels, bands, name):
        asked.append((list(levels), list(bands)))
        if len(bands) == 1:
            return {"vctrl": np.array(levels), "f_ghz": np.array([f_low]) / 1e9, "run": "low"}
        f = np.array([[x, x * 1.15] for x in f_vmid]) / 1e9
        return {"vctrl": np.array(levels), "f_ghz": f, "run": "ring", "bands": list(bands)}
    monkeypatch.setattr(loopgain.vcochar, "measure", measure)
    monkeypatch.setattr(loopgain.blockfit, "vtoi_tau", lambda table: (200e-12, [200e-12]))
    pump = {"vctrl": loopgain.PUMP_LEVELS, "i_up": np.full(6, 16e-6), "i_dn": np.full(6, 16e-6), "run": "pump"}
    monkeypatch.setattr(loopgain.pumpchar, "iv", lambda **kw: pump)
    flt = {"r": 5e3, "c1": 20e-12, "c2": 0.67e-12}
    monkeypatch.setattr(loopgain.blockfit, "run_filter", lambda name: (flt, "filter"))
    return asked


def figures(text):
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in text.splitlines() if " = " in ln
            and not ln.startswith("#")}


def test_bench_prints_the_loop_at_the_kept_bands_lock_point(monkeypatch, capsys):
    asked = fake_bench(monkeypatch, [4.1e9, 4.7e9, 5.5e9, 6.3e9])
    assert loopgain.main() == 0
    out = capsys.readouterr().out
    assert len(asked) == 1 and "the search keeps band 5" in out
    # band 5 from 4.7 GHz at vmid to 5.405 GHz at 0.45 V
    kvco = 0.705e9 / (0.45 - 0.3255)
    bw, pm = loopgain.loop_gain(16e-6, kvco, 5e3, 20e-12, 0.67e-12, 200e-12)
    got = figures(out)
    assert got["bw_mhz"] == pytest.approx(bw, rel=1e-5)
    assert got["pm_deg"] == pytest.approx(pm, rel=1e-5)


def test_bench_runs_the_low_end_when_the_lock_lies_under_vmid(monkeypatch, capsys):
    asked = fake_bench(monkeypatch, [4.1e9, 4.5e9, 5.2e9, 6.3e9], f_low=[4.4e9, 5.2e9])
    assert loopgain.main() == 0
    out = capsys.readouterr().out
    assert asked[1] == ([0.20, pytest.approx(0.3255)], [6])
    assert "band 6, lock point 0.2941 V" in out                # 0.20 + 0.6/0.8 x 0.1255


def test_bench_exits_non_zero_on_a_failed_run(monkeypatch, capsys):
    fake_bench(monkeypatch, [4.1e9, 4.7e9, 5.5e9, 6.3e9])

    def failed(**kw):
        raise spice.SimError("loopgain_pump: ngspice exit 1")
    monkeypatch.setattr(loopgain.pumpchar, "iv", failed)
    with pytest.raises(SystemExit) as stop:
        spice.bench_main(loopgain.main, "loopgain")
    assert stop.value.code == 1
    assert "ngspice exit 1" in capsys.readouterr().err
