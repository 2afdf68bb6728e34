"""Tests of the hold bench's measurement (benches/hold.py) on synthetic waveforms."""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

_PATH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "hold.py"
_spec = importlib.util.spec_from_file_location("hold_bench", _PATH)
hold = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(hold)

NS = 1e-9
VDD = 0.7
VMID = 0.33
TAU = 100 * NS
T_HOLD = 50 * NS
WAIT = 400 * NS


def table(v_start, t_hold=T_HOLD, t_end=500 * NS, n=20001):
    """hold rising at t_hold (20 ps edge), vctrl relaxing from v_start to vmid with TAU after it."""
    t = np.linspace(0.0, t_end, n)
    h = np.clip((t - t_hold) / 20e-12, 0.0, 1.0) * VDD
    after = np.clip(t - t_hold, 0.0, None)
    vctrl = VMID + (v_start - VMID) * np.exp(-after / TAU)
    return {"time": t, "v(hold)": h, "v(vctrl)": vctrl, "v(vmid)": np.full_like(t, VMID)}


def expected_mv(v_start):
    return abs(v_start - VMID) * math.exp(-WAIT / TAU) * 1e3


# known answer
def test_error_is_taken_the_wait_after_the_hold_edge():
    err, t_meas, _, _ = hold.error_mv(table(0.0), VDD, WAIT)
    assert t_meas == pytest.approx(T_HOLD + WAIT, abs=0.05 * NS)
    assert err == pytest.approx(expected_mv(0.0), rel=0.01)


def test_edge_time_interpolates_the_mid_crossing():
    tab = table(0.0)
    assert hold.hold_edge(tab["time"], tab["v(hold)"], VDD) == pytest.approx(T_HOLD + 10e-12, abs=30e-12)


# unequal starts, above and below vmid, in both orders
@pytest.mark.parametrize("starts", [(0.0, 0.45), (0.45, 0.0)])
def test_each_start_keeps_its_own_magnitude(starts):
    got = [hold.error_mv(table(v), VDD, WAIT)[0] for v in starts]
    assert got == pytest.approx([expected_mv(v) for v in starts], rel=0.01)
    assert all(g > 0 for g in got)


# missing or garbled input
def test_missing_column_fails():
    tab = table(0.0)
    del tab["v(vmid)"]
    with pytest.raises(ValueError):
        hold.error_mv(tab, VDD, WAIT)


def test_hold_that_never_rises_fails():
    tab = table(0.0)
    tab["v(hold)"] = np.zeros_like(tab["time"])
    with pytest.raises(ValueError):
        hold.error_mv(tab, VDD, WAIT)


def test_run_ending_before_the_first_count_fails():
    with pytest.raises(ValueError):
        hold.error_mv(table(0.0, t_end=300 * NS), VDD, WAIT)


def test_hold_low_at_the_first_count_fails():
    tab = table(0.0)
    tab["v(hold)"] = np.where(tab["time"] > 200 * NS, 0.0, tab["v(hold)"])
    with pytest.raises(ValueError):
        hold.error_mv(tab, VDD, WAIT)


def test_garbled_waveform_fails():
    tab = table(0.0)
    tab["v(hold)"] = tab["v(hold)"].copy()
    tab["v(hold)"][10] = np.nan
    with pytest.raises(ValueError):
        hold.error_mv(tab, VDD, WAIT)
    tab = table(0.0)
    tab["time"] = tab["time"][::-1].copy()
    with pytest.raises(ValueError):
        hold.error_mv(tab, VDD, WAIT)


def test_case_include_names_the_corner_files_and_the_start():
    text = hold.case("/h/header.spice", "/h/cells.spice", 0.45, WAIT)
    assert ".include /h/header.spice" in text and ".include /h/cells.spice" in text
    assert "vstart=0.4500" in text
    tstop = float(text.split("tstop=")[1].split()[0])
    assert tstop > WAIT


# settling time to the limit
def expected_settle_s(v_start):
    return TAU * math.log(abs(v_start - VMID) * 1e3 / hold.LIMIT_MV)


@pytest.mark.parametrize("starts", [(0.0, VDD), (VDD, 0.0)])
def test_settle_wait_is_the_last_crossing_of_the_limit(starts):
    got = [hold.settle_wait(table(v), VDD) for v in starts]
    assert got == pytest.approx([expected_settle_s(v) for v in starts], rel=0.01)


def test_settle_wait_is_zero_for_a_start_inside_the_limit():
    assert hold.settle_wait(table(VMID + 0.005), VDD) == 0.0


def test_settle_wait_is_none_when_the_run_ends_outside_the_limit():
    assert hold.settle_wait(table(VDD, t_end=300 * NS), VDD) is None


def test_settle_wait_fails_on_garbled_input():
    tab = table(VDD)
    del tab["v(vctrl)"]
    with pytest.raises(ValueError):
        hold.settle_wait(tab, VDD)
    tab = table(VDD)
    tab["v(vmid)"] = tab["v(vmid)"].copy()
    tab["v(vmid)"][-5] = np.nan
    with pytest.raises(ValueError):
        hold.settle_wait(tab, VDD)


# figures by start: 0 V and 0.45 V as error_mv, the start at vdd as error_vdd_mv
def test_start_at_vdd_prints_its_own_figure(monkeypatch, capsys, tmp_path):
    wait = hold.rtlconst.first_count_s()
    net = tmp_path / "cells.spice"
    net.write_text(".subckt akerin_lpf vdd vss\nNa a b vss vss nmos_lvt l=20n nfin=1\n.ends akerin_lpf\n")
    monkeypatch.setattr(hold.spice, "corner_files", lambda: ("header.spice", str(net)))
    monkeypatch.setattr(hold.spice, "corner_param", lambda name: str(VDD))
    monkeypatch.delenv("AKERIN_PLOT_DIR", raising=False)
    starts = []

    def fake_run(hdr, cells, vstart, w):
        assert list(cells) == [hold.vcochar.CELLS]
        starts.append(vstart)
        return table(vstart, t_end=wait + 100 * NS), tmp_path

    monkeypatch.setattr(hold, "run_start", fake_run)
    assert hold.main() == 0
    assert starts == [0.0, 0.45, VDD]
    figures = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line
               and not line.startswith("#")]
    expected = [abs(v - VMID) * math.exp(-wait / TAU) * 1e3 for v in starts]
    assert [name for name, _ in figures] == ["error_mv", "error_mv", "error_vdd_mv"]
    assert [float(value) for _, value in figures] == pytest.approx(expected, rel=0.01)
