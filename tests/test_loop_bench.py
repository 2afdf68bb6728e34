"""Loop and model bench tests."""

import os
import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from deckparams import brace_names, include_params  # noqa: E402

VDD = 0.7
TREF = loop.TREF


def square(t, period, delay):
    """0/VDD square wave of the given period, rising at delay + k*period (edges one sample wide)."""
    ph = np.mod(t - delay, period) / period
    return np.where(ph < 0.5, VDD, 0.0)


def run_table(fb_delay, n_cycles=14, n=16, i_supply=-1e-3):
    """A loop run's table: ref at 312.5 MHz, fb the same delayed by fb_delay (s, or one value a cycle),
    ck at n x fref, the supply current constant or one value a cycle."""
    t = np.arange(0.0, n_cycles * TREF, 0.25e-12)
    t0 = 0.3e-9
    cyc = np.clip(np.floor((t - t0) / TREF).astype(int), 0, n_cycles - 1)
    rises = t0 + TREF * np.arange(n_cycles) + np.broadcast_to(np.asarray(fb_delay, float), (n_cycles,))
    pts_t, pts_v = [t[0] - 1.0], [0.0]
    for r in rises:
        pts_t += [r - 0.1e-12, r + 0.1e-12, r + TREF / 2 - 0.1e-12, r + TREF / 2 + 0.1e-12]
        pts_v += [0.0, VDD, VDD, 0.0]
    return {
        "time": t,
        "v(ref)": square(t, TREF, t0),
        "v(fb)": np.interp(t, pts_t, pts_v),
        "v(ck)": square(t, TREF / n, t0 + float(np.ravel(fb_delay)[-1]) - 1e-12),
        "i(Vdd)": np.broadcast_to(np.asarray(i_supply, float), (n_cycles,))[cyc].copy(),
    }


def test_analyse_known_lag():
    fig = loop.analyse(run_table(13e-12), VDD)
    assert fig["errors"] == pytest.approx(np.full(14, 13e-12), abs=0.3e-12)   # fb late reads positive
    assert fig["count_error"] == 0
    assert fig["power_mw"] == pytest.approx(0.7, rel=1e-3)


def test_analyse_known_lead_has_negative_errors():
    fig = loop.analyse(run_table(-21e-12), VDD)
    assert fig["errors"] == pytest.approx(np.full(14, -21e-12), abs=0.3e-12)


def test_analyse_keeps_every_cycle_and_the_last_ten_cycles_power():
    # 24 cycles: large early errors and a high early current, then settled
    late = [4e-12, -3e-12, 6e-12, -9e-12, 2e-12, 5e-12, -1e-12, 3e-12, -2e-12, 1e-12]
    delays = [80e-12, -60e-12, 40e-12, 25e-12] + [10e-12] * 10 + late
    # cycles 13..22 lie between the last 11 reference edges; 4 mA outside them on both sides
    current = [-4e-3] * 13 + [-1e-3, -2e-3] * 5 + [-4e-3]
    fig = loop.analyse(run_table(delays, n_cycles=24, i_supply=current), VDD)
    assert fig["errors"] == pytest.approx(delays, abs=0.3e-12)
    # the lock figure: -9 ps among smaller errors of both signs, after larger ones, in both orders
    assert fig["phase_error_ps"] == pytest.approx(9.0, abs=0.3)
    swapped = loop.analyse(run_table(delays[:14] + late[::-1], n_cycles=24), VDD)
    assert swapped["phase_error_ps"] == pytest.approx(9.0, abs=0.3)
    lag = loop.analyse(run_table(delays[:13] + [-31e-12] + late[1:] + [12e-12], n_cycles=24), VDD)
    assert lag["phase_error_ps"] == pytest.approx(12.0, abs=0.3)
    assert np.diff(fig["error_edges"]) == pytest.approx(np.full(23, TREF), abs=0.5e-12)
    # ten cycles of 1 and 2 mA at 0.7 V: 1.05 mW, not the run's mean
    assert fig["power_mw"] == pytest.approx(1.05, rel=0.03)
    # 8 mA in the cycle after the ten leaves the figure; in the first of them it counts (2.1 mA, 1.47 mW)
    after = [-1e-3, -2e-3] * 5 + [-8e-3]
    first = [-8e-3] + [-1e-3, -2e-3] * 4 + [-1e-3, -4e-3]
    for tail, want in ((after, 1.05), (first, 1.47)):
        got = loop.analyse(run_table(delays, n_cycles=24, i_supply=[-4e-3] * 13 + tail), VDD)["power_mw"]
        assert got == pytest.approx(want, rel=0.03)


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


def cold(**over):
    res = {"cal_fail": 0, "locked": True, "vctrl_lock_v": 0.33, "band": 5, "run": "run"}
    res.update(over)
    return res


def test_model_bench_stops_on_cal_fail_no_lock_or_lock_point():
    mb = loop.model_bench
    assert mb.check_cold(cold(), 16)["vctrl_lock_v"] == 0.33
    for bad in (cold(cal_fail=1), cold(locked=False), cold(vctrl_lock_v=0.466), cold(vctrl_lock_v=0.19)):
        with pytest.raises(mb.Stop):
            mb.check_cold(bad, 16)
    for edge in (0.20, 0.45):
        mb.check_cold(cold(vctrl_lock_v=edge), 12)


def printed_figures(text):
    """(name, value) of every figure line the bench printed, as signoff reads them."""
    out = []
    for line in text.splitlines():
        if line and not line.startswith("#") and " = " in line:
            name, value = line.split(" = ")
            out.append((name, float(value)))
    return out


def test_model_bench_prints_every_margin_and_the_code_notes(capsys):
    mb = loop.model_bench
    tab = loop.model.dev_table(0.7)
    params = loop.model.first_cut({"vdd": 0.7, "rspread": 1.0, "cspread": 1.0})
    g = mb.loop_rows(tab, params, cold(band=6, vctrl_lock_v=0.318), 16, "made-up")
    text = capsys.readouterr().out
    figures = printed_figures(text)
    assert [n for n, _ in figures] == ["bw_mhz", "pm_deg"] * 5
    assert figures[1][1] == pytest.approx(g["pm_deg"], rel=1e-5)
    # codes 2 and 5 as notes only: three and six unit currents against code 3's four
    notes = [ln for ln in text.splitlines() if "pump code" in ln]
    assert len(notes) == 2 and all(ln.startswith("# N = 16: pump code") for ln in notes)
    lo = loop.model.loop_gain(tab, params, band=6, vctrl=0.318, ratio=16, icp_scale=0.75)
    hi = loop.model.loop_gain(tab, params, band=6, vctrl=0.318, ratio=16, icp_scale=1.5)
    assert f"bw {lo['bw_mhz']:.2f} MHz" in notes[0] and f"bw {hi['bw_mhz']:.2f} MHz" in notes[1]
    assert lo["bw_mhz"] < g["bw_mhz"] < hi["bw_mhz"]


def test_model_bench_prints_a_negative_margin_then_stops(capsys):
    mb = loop.model_bench
    tab = loop.model.dev_table(0.7)
    params = dict(loop.model.first_cut({"vdd": 0.7, "rspread": 1.0, "cspread": 1.0}), c1=0.5e-12)
    with pytest.raises(mb.Stop):
        mb.loop_rows(tab, params, cold(band=6, vctrl_lock_v=0.318), 16, "made-up")
    figures = printed_figures(capsys.readouterr().out)
    # the row sees the true margin, a few degrees negative, and nothing after it
    assert [n for n, _ in figures] == ["bw_mhz", "pm_deg"]
    assert -10 < figures[1][1] < 0


def test_stop_is_a_simulation_failure():
    # bench_main exits non-zero on SimError: a stop must be one
    assert issubclass(loop.Stop, loop.spice.SimError)


def test_open_loop_frequency_bound_both_ways():
    assert loop.check_open_loop(5.004e9, 5.0e9) == pytest.approx(0.0008)
    assert loop.check_open_loop(4.96e9, 5.0e9) == pytest.approx(-0.008)
    for f in (5.06e9, 4.94e9, float("nan")):
        with pytest.raises(loop.Stop):
            loop.check_open_loop(f, 5.0e9)


def test_start_voltage_bounds():
    assert loop.check_start(0.3) == 0.3
    for v in (0.199, 0.4501, float("nan")):
        with pytest.raises(loop.Stop):
            loop.check_start(v)


def test_settled_index_is_after_the_last_excursion():
    e = np.array([100, 60, 25, 15, -12, -22, -14, -8, -3, 1]) * 1e-12
    assert loop.settled_index(e) == 6
    assert loop.settled_index(e, limit_ps=30) == 2
    assert loop.settled_index(-e) == 6
    with pytest.raises(ValueError):
        loop.settled_index(np.array([100, 50, 40]) * 1e-12)
    with pytest.raises(ValueError):
        loop.settled_index([])


def test_run_cycles_take_the_model_settling_a_margin_and_the_last_ten():
    e = np.array([100, 60, 25, 15, -12, -22, -14, -8, -3, 1, 0.5]) * 1e-12
    assert loop.run_cycles(e) == 6 + loop.MARGIN_CYCLES + loop.LAST == 19
    assert loop.run_cycles(np.r_[e[:5], -e[5:]]) == 19
    # the error within 20 ps from cycle 3 on: a run of 16 cycles
    assert loop.run_cycles(np.r_[e[:3], [19e-12, -19e-12], e[5:] * 0.5]) == 3 + 3 + 10
    with pytest.raises(ValueError):
        loop.run_cycles(np.array([100, 50, 40]) * 1e-12)


def test_cycles_from_step_pairs_by_index_or_fails():
    t0 = 16e-9
    t = t0 + TREF * np.arange(6)
    e = np.array([100, 70, 40, 20, 5, -3]) * 1e-12
    got = loop.cycles_from_step(t, e, t0, 6)
    assert np.array_equal(got, e)
    # an edge before the step is left out; the count from the step decides
    got = loop.cycles_from_step(np.concatenate([[t0 - TREF], t]), np.concatenate([[9e-12], e]), t0, 4)
    assert np.array_equal(got, e[:4])
    # a missing cycle, or a run shorter than asked, is an error, never a silent truncation
    with pytest.raises(ValueError):
        loop.cycles_from_step(np.delete(t, 2), np.delete(e, 2), t0, 6)
    with pytest.raises(ValueError):
        loop.cycles_from_step(t, e, t0, 7)
    with pytest.raises(ValueError):
        loop.cycles_from_step(t + 0.4 * TREF, e, t0, 6)


def test_transistor_step_known_answer_at_the_placed_edge():
    # the ring drifted before the step: 103.3 ps read where 100 ps was placed
    delays = [103.3e-12, 74e-12, 45e-12, 21e-12] + [6e-12] * 10
    t_step, step = loop.transistor_step(loop.analyse(run_table(delays), VDD), 0.3e-9)
    assert t_step == pytest.approx(0.3e-9, abs=0.3e-12)
    assert step == pytest.approx(103.3e-12, abs=0.3e-12)


@pytest.mark.parametrize("first, second", [(90e-12, 120e-12), (120e-12, 90e-12)])
def test_transistor_step_takes_the_stepped_edge_not_the_largest(first, second):
    fig = loop.analyse(run_table([first, second] + [10e-12] * 12), VDD)
    assert loop.transistor_step(fig, 0.3e-9)[1] == pytest.approx(first, abs=0.3e-12)


def test_transistor_step_refuses_a_lead_a_wrong_edge_or_a_garbled_run():
    fig = loop.analyse(run_table([103.3e-12] + [10e-12] * 13), VDD)
    # fb early at the step
    with pytest.raises(ValueError):
        loop.transistor_step(loop.analyse(run_table(-21e-12), VDD), 0.3e-9)
    # the run's first edge is not the placed step: a cycle or 30 ps away
    for t_placed in (0.3e-9 + TREF, 0.3e-9 - TREF, 0.33e-9):
        with pytest.raises(ValueError):
            loop.transistor_step(fig, t_placed)
    # no reference edge, no error at the stepped edge, a step that is not a number or over half a period
    bad = [dict(fig, ref_edges=np.array([])),
           dict(fig, error_edges=fig["error_edges"][1:], errors=fig["errors"][1:]),
           dict(fig, errors=fig["errors"][1:]),
           dict(fig, errors=np.r_[np.nan, fig["errors"][1:]]),
           dict(fig, errors=np.r_[0.6 * TREF, fig["errors"][1:]]),
           dict(fig, errors=np.r_[0.0, fig["errors"][1:]])]
    for case in bad:
        with pytest.raises(ValueError):
            loop.transistor_step(case, 0.3e-9)
    with pytest.raises(KeyError):
        loop.transistor_step({"ref_edges": fig["ref_edges"]}, 0.3e-9)


def test_step_times_place_the_step_after_the_enable():
    period, step = TREF, 100e-12
    # last free fb edge 2 ns before the resume: the next falls at 1.2 ns, room for the enable
    t_on, t0 = loop.step_times([-5.2e-9, -2e-9], 0.0, period, step)
    assert t0 == pytest.approx(1.1e-9)
    assert t_on == pytest.approx(loop.ENABLE_FIRST)
    # the same with the open-loop run's own time: edges and resume time shift together
    assert loop.step_times([6.8e-9, 10e-9], 12e-9, period, step) == pytest.approx((t_on, t0))
    # an fb edge just before the resume: the enable comes half a period before the step
    t_on, t0 = loop.step_times([-0.2e-9], 0.0, period, step)
    assert t0 == pytest.approx(period - 0.2e-9 - step)
    assert t_on == pytest.approx(t0 - TREF / 2)
    # the next fb edge 0.3 ns after the resume leaves no room, so the step goes on the one after
    t_on, t0 = loop.step_times([-period + 0.3e-9], 0.0, period, step)
    assert t0 == pytest.approx(period + 0.3e-9 - step)
    assert t_on == pytest.approx(t0 - TREF / 2)
    assert t_on >= 0.3e-9 + loop.ENABLE_GAP and t0 - t_on >= loop.ENABLE_GAP


def test_step_times_finish_the_open_loop_cycle_at_its_own_period():
    period, step = TREF, 100e-12
    # 2 ns of a 3.21 ns open-loop cycle done at the resume: the rest takes 1.2 ns * 3.2 / 3.21 more
    t_on, t0 = loop.step_times([-5.21e-9, -2e-9], 0.0, period, step, period_open=3.21e-9)
    assert t0 == pytest.approx((1 - 2 / 3.21) * period - step, abs=1e-15)
    assert t0 - 1.1e-9 == pytest.approx(6.23e-12, abs=0.01e-12)
    # a fast open-loop ring: the next fb edge comes early instead
    _, t_fast = loop.step_times([-2e-9], 0.0, period, step, period_open=3.19e-9)
    assert t_fast - 1.1e-9 == pytest.approx(-6.27e-12, abs=0.01e-12)
    # the step on the next fb edge: the edge before it is the first one after the resume
    t_on, t0 = loop.step_times([-period + 0.3e-9], 0.0, period, step, period_open=period + 10e-12)
    first = (0.3e-9 + 10e-12) / (period + 10e-12) * period
    assert t0 == pytest.approx(first + period - step, abs=1e-15)
    assert t_on == pytest.approx(t0 - TREF / 2)
    # the same period before and after the resume gives the plain prediction
    assert loop.step_times([-2e-9], 0.0, period, step, period_open=period) == \
        pytest.approx(loop.step_times([-2e-9], 0.0, period, step))


def test_step_times_bad_input_fails():
    for fb, t_resume in (([], 0.0), ([1e-9], 0.0), ([float("nan")], 1e-9)):
        with pytest.raises(ValueError):
            loop.step_times(fb, t_resume, TREF, 100e-12)
    for step in (0.0, -100e-12, TREF / 2):
        with pytest.raises(ValueError):
            loop.step_times([-1e-9], 0.0, TREF, step)
    # the last fb edge a whole open-loop period before the resume: an edge is missing
    with pytest.raises(ValueError):
        loop.step_times([-3.3e-9], 0.0, TREF, 100e-12, period_open=3.21e-9)


def test_check_correction_needs_the_right_sign():
    e = np.array([81, 70, 58, 47, 37, 28, 21, 15, 10, 6, 3, 1, -1, -3]) * 1e-12
    assert np.array_equal(loop.check_correction(e, 0.0), e)
    # a loop with the pump reversed: fb drifts further late
    with pytest.raises(loop.Stop):
        loop.check_correction(np.array([81, 90, 99, 108]) * 1e-12, 0.0)
    # fb early at the step: the reference was placed on the wrong side
    with pytest.raises(loop.Stop):
        loop.check_correction(-e, 0.0)
    # corrected at first, then larger than the step at the end
    with pytest.raises(loop.Stop):
        loop.check_correction(np.array([81, 70, 40, -90]) * 1e-12, 0.0)
    with pytest.raises(ValueError):
        loop.check_correction([81e-12, 70e-12], 0.0)
    with pytest.raises(ValueError):
        loop.check_correction([81e-12, 70e-12, 60e-12, float("nan")], 0.0)
    with pytest.raises(ValueError):
        loop.check_correction(e, float("nan"))


def test_check_correction_fails_a_dead_pump_on_a_fast_ring():
    # the ring 0.205% fast with the pump dead: fb gains 6.56 ps a cycle, and the last 10 of 21 cycles
    # stay within 30 ps (29.7), as a locked loop's would
    drift = loop.open_loop_drift(5e9 * 1.00205)
    assert drift == pytest.approx(6.56e-12, rel=0.01)
    dead = 101.8e-12 - drift * np.arange(21)
    assert np.max(np.abs(dead[-10:])) < 30e-12
    with pytest.raises(loop.Stop):
        loop.check_correction(dead, drift)
    # the same run against a ring measured on target passes the sign checks alone
    assert loop.check_correction(dead, loop.open_loop_drift(5e9)) is not None


@pytest.mark.parametrize("step, drift, passes", [(10e-12, 6e-12, True), (6e-12, 10e-12, False),
                                                 (10e-12, -6e-12, True), (6e-12, 6e-12, False)])
def test_check_correction_against_the_drift_both_ways(step, drift, passes):
    # fb brought in by step a cycle over the first cycles, then held at a small error
    e = np.r_[100e-12 - step * np.arange(loop.CORRECTION_CYCLES + 1), np.full(10, 5e-12)]
    if passes:
        assert np.array_equal(loop.check_correction(e, drift), e)
    else:
        with pytest.raises(loop.Stop):
            loop.check_correction(e, drift)


def test_open_loop_drift_sign_and_garbled():
    assert loop.open_loop_drift(5e9) == pytest.approx(0.0, abs=1e-18)
    # slow by 0.3%: fb falls behind by about 9.6 ps a cycle
    assert loop.open_loop_drift(5e9 * 0.997) == pytest.approx(-9.63e-12, rel=0.01)
    for bad in (0.0, -5e9, float("nan")):
        with pytest.raises(ValueError):
            loop.open_loop_drift(bad)


def ck_table(t_from, t_on, f_before, f_off, f_after, t_stop, dt=0.1e-12):
    """A ring's ck table at f_before up to t_from, f_off from t_from to t_on and f_after from t_on on,
    in phase at each change."""
    t = np.arange(0.0, t_stop, dt)
    at_from = f_before * t_from
    at_on = at_from + f_off * (t_on - t_from)
    phase = np.where(t < t_from, f_before * t,
                     np.where(t < t_on, at_from + f_off * (t - t_from), at_on + f_after * (t - t_on)))
    return {"time": t, "v(ck)": np.where(np.mod(phase, 1.0) < 0.5, VDD, 0.0)}


def test_pump_off_drift_known_answer_before_the_enable():
    t_from, t_on = loop.DRIFT_FROM, loop.DRIFT_FROM + loop.DRIFT_WINDOW + 0.3e-9
    t_stop = t_on + 2e-9
    # 0.205% fast with the pump off, 0.6% fast before it and on target after the enable: only the
    # stretch between them counts
    drift, f = loop.pump_off_drift(ck_table(t_from, t_on, 5e9 * 1.006, 5e9 * 1.00205, 5e9, t_stop),
                                   t_from, t_on, VDD)
    assert f == pytest.approx(5e9 * 1.00205, rel=3e-4)
    assert drift == pytest.approx(6.56e-12, rel=0.05)
    # the same rings swapped: 0.6% fast with the pump off, 19.1 ps a cycle
    drift, f = loop.pump_off_drift(ck_table(t_from, t_on, 5e9 * 1.00205, 5e9 * 1.006, 5e9, t_stop),
                                   t_from, t_on, VDD)
    assert drift == pytest.approx(19.1e-12, rel=0.03)
    # slow by 0.3% with the pump off: fb falls behind, a negative drift
    drift, _ = loop.pump_off_drift(ck_table(t_from, t_on, 5e9, 5e9 * 0.997, 5e9 * 1.01, t_stop),
                                   t_from, t_on, VDD)
    assert drift == pytest.approx(-9.63e-12, rel=0.05)


def test_pump_off_drift_short_garbled_or_missing_run_fails():
    t_from, t_on = loop.DRIFT_FROM, loop.DRIFT_FROM + loop.DRIFT_WINDOW
    with pytest.raises(ValueError, match="ends before"):
        loop.pump_off_drift(ck_table(t_from, t_on, 5e9, 5e9, 5e9, t_on - 0.2e-9), t_from, t_on, VDD)
    # an enable sooner than the window after t_from leaves too few periods to trust
    tab = ck_table(t_from, t_on, 5e9, 5e9, 5e9, t_on + 1e-9)
    with pytest.raises(ValueError, match="under the"):
        loop.pump_off_drift(tab, t_from, t_on - 0.1e-9, VDD)
    tab["v(ck)"][15000] = np.nan
    with pytest.raises(ValueError):
        loop.pump_off_drift(tab, t_from, t_on, VDD)
    # a ck stuck high has no edge to take a frequency from
    tab["v(ck)"] = np.full(tab["time"].size, VDD)
    with pytest.raises(ValueError):
        loop.pump_off_drift(tab, t_from, t_on, VDD)
    with pytest.raises(KeyError):
        loop.pump_off_drift({"time": tab["time"]}, t_from, t_on, VDD)
    with pytest.raises(ValueError):
        loop.pump_off_drift({"time": np.array([]), "v(ck)": np.array([])}, t_from, t_on, VDD)


def test_step_times_leave_the_drift_its_window():
    period, step = TREF, 100e-12
    earliest = loop.DRIFT_FROM + loop.DRIFT_WINDOW
    # the next free fb edge at 1.2 ns comes too soon: the step goes on the one at 4.4 ns, with the
    # enable half a period before it
    t_on, t0 = loop.step_times([-5.2e-9, -2e-9], 0.0, period, step, earliest=earliest)
    assert t0 == pytest.approx(4.3e-9)
    assert t_on == pytest.approx(t0 - TREF / 2)
    assert t_on - loop.DRIFT_FROM >= loop.DRIFT_WINDOW
    # a later earliest enable holds the enable back to it
    assert loop.step_times([-2e-9], 0.0, period, step, earliest=3e-9) == pytest.approx((3e-9, 4.3e-9))
    # an earliest enable under ENABLE_GAP before that edge moves the step to the next one
    t_on, t0 = loop.step_times([-2e-9], 0.0, period, step, earliest=4e-9)
    assert t0 == pytest.approx(7.5e-9)
    assert t_on == pytest.approx(t0 - TREF / 2)
    # an fb edge just before the resume: the first free edge leaves under ENABLE_GAP after the
    # window, so the step goes on the second, half a period after the enable
    t_on, t0 = loop.step_times([-0.05e-9], 0.0, period, step, earliest=earliest)
    assert t0 == pytest.approx(2 * period - 0.05e-9 - step)
    assert t_on == pytest.approx(t0 - TREF / 2)


def test_static_error_takes_the_last_cycles():
    e = np.array([80, 40, 10] + [-9, -11] * 5) * 1e-12
    mean, worst = loop.static_error(e)
    assert mean == pytest.approx(-10e-12)
    assert worst == pytest.approx(11e-12)
    # the settling run's lock figure: the worst of the last ten (-9 ps) among smaller ones of both
    # signs, after larger ones just before them, in both orders
    late = np.array([4, -3, 6, -9, 2, 5, -1, 3, -2, 1]) * 1e-12
    for tail in (late, late[::-1]):
        assert loop.static_error(np.r_[100e-12, -40e-12, 25e-12, tail])[1] == pytest.approx(9e-12)
    mean, worst = loop.static_error((-e[::-1][:10]).tolist() + [12e-12] * 3, n=3)
    assert mean == pytest.approx(12e-12)
    with pytest.raises(ValueError):
        loop.static_error(e[:5])


STATE = """* Intermediate Transient Solution
* Recorded at simulation time: 8e-09
.ic v(vdd) = 0.7
.ic v(vctrl) = 0.275234
.ic v(xpll.xlpf.nz) = 0.275101
.ic v(xpll.xvco.n3) = -1.2e-05
.ic v(xpll.xcp.rx) = 0.274
.ic v(vdd#branch) = -0.0021
"""


def test_read_state_known_answer(tmp_path):
    f = tmp_path / "state.ic"
    f.write_text(STATE)
    state = loop.read_state(f)
    assert state == {"vdd": 0.7, "vctrl": 0.275234, "xpll.xlpf.nz": 0.275101, "xpll.xvco.n3": -1.2e-05,
                     "xpll.xcp.rx": 0.274}
    # both filter nodes move to the corrected start, rx by the same step; every other node is kept
    nodes = loop.resume_nodes(state, 0.2771)
    assert nodes["vctrl"] == nodes["xpll.xlpf.nz"] == 0.2771
    assert nodes["xpll.xcp.rx"] == pytest.approx(0.274 + 0.2771 - 0.275234, abs=1e-12)
    assert loop.resume_nodes(state, 0.2701)["xpll.xcp.rx"] == pytest.approx(0.274 - 0.005134, abs=1e-12)
    assert nodes["xpll.xvco.n3"] == -1.2e-05
    assert state["vctrl"] == 0.275234


def test_read_state_garbled_or_missing_fails(tmp_path):
    f = tmp_path / "state.ic"
    with pytest.raises(loop.spice.SimError):
        loop.read_state(f)
    for bad in (STATE + "v(out) 0.3\n", STATE + " * a comment after indentation\n",
                STATE.replace("0.275234", "0.27x"), "", "\n\n",
                ".ic v(vdd#branch) = 1\n", STATE.replace("0.7", "nan")):
        f.write_text(bad)
        with pytest.raises(loop.spice.SimError):
            loop.read_state(f)
    for name in ("v(xpll.xlpf.nz)", "v(xpll.xcp.rx)"):
        f.write_text(STATE.replace(name, "v(xpll.other)"))
        with pytest.raises(loop.spice.SimError):
            loop.resume_nodes(loop.read_state(f), 0.3)


def deck_env(tmp_path, monkeypatch):
    for name in ("header", "netlist"):
        (tmp_path / name).write_text("* corner file\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / name))


def test_open_deck_writes_its_state_and_resets_the_divider(tmp_path, monkeypatch):
    deck_env(tmp_path, monkeypatch)
    inc = loop.loop_case(5, {"vctrl": 0.3, "xpll.xlpf.nz": 0.3}, 12e-9)
    deck = loop.pumpchar.read_deck(loop.OPEN_DECK)
    assert inc.startswith("* Generated by benches/loop.py (loop_case)\n")
    # the merged cells from the run folder, never the corner's own netlist
    assert f".include {tmp_path / 'header'}\n.include cells.spice\n" in inc
    assert str(tmp_path / "netlist") not in inc
    assert f".include {loop.ROOT}/blocks/akerin_pll.sp" in inc
    assert brace_names(deck) == set(include_params(inc)) | {"vdd"}
    assert "wrnodev state.ic" in deck
    assert "Vrst rst_n_s 0 pwl(0 0 1n 0 1.02n {vdd})" in deck
    assert "Vpump_en pump_en_s 0 0\n" in deck
    assert ".ic v(vctrl)=0.3\n" in inc and ".ic v(vdd)={vdd}\n" in deck
    assert ".save v(ref) v(fb) v(ck) v(vctrl) i(Vdd)" in deck
    assert "wrdata tr.txt v(ref) v(fb) v(ck) v(vctrl) i(Vdd)" in deck
    assert deck.count(" uic\n") == 1 and "Vref" not in inc
    p = include_params(inc)
    assert float(p["tstop"]) == 12e-9 and float(p["tmax"]) == loop.T_MAX


def test_band_and_ratio_bits_known_answer(tmp_path, monkeypatch):
    deck_env(tmp_path, monkeypatch)
    p = include_params(loop.loop_case(6, {"vctrl": 0.3}, 12e-9))
    # band 6 = 110, N = 16 = 4 x 4 + 0, pump code 3 = 011
    assert [p[k] for k in ("band2", "band1", "band0")] == ["1", "1", "0"]
    assert [p[k] for k in ("m4", "s1", "s0")] == ["1", "0", "0"]
    assert [p[k] for k in ("icp2", "icp1", "icp0")] == ["0", "1", "1"]
    p = include_params(loop.loop_case(1, {"vctrl": 0.3}, 12e-9))
    assert [p[k] for k in ("band2", "band1", "band0")] == ["0", "0", "1"]


def test_resumed_deck_keeps_the_reset_released(tmp_path, monkeypatch):
    deck_env(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    start = {"vdd": VDD, "vctrl": 0.2771, "xpll.xsw.q1": 0.69}
    edges = [1.1e-9, 1.1e-9 + TREF]
    inc = loop.loop_case(5, start, 1.1e-9 + 1.5 * TREF, edges, pump_on_at=0.1e-9)
    deck = loop.pumpchar.read_deck(loop.STEP_DECK)
    assert brace_names(deck) == set(include_params(inc)) | {"vdd"}
    assert "wrnodev" not in deck
    assert "Vrst rst_n_s 0 {vdd}\n" in deck
    assert "Vpump_en pump_en_s 0 pwl(0 0 {ton} 0 {ton+20p} {vdd})" in deck
    assert include_params(inc)["ton"] == "1.0000e-10"
    assert ".ic v(xpll.xsw.q1)=0.69\n" in inc
    assert ".ic v(vdd)" not in inc and deck.count(".ic v(vdd)") == 1
    # an operating point with every node held, never uic
    assert "uic" not in deck.split("\n.tran")[1].split("\n")[0]
    ref = next(ln for ln in inc.splitlines() if ln.startswith("Vref ref_s 0 PWL("))
    values = [float(x) for x in ref[ref.index("(") + 1:ref.rindex(")")].split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    up = np.nonzero((v[:-1] < VDD / 2) & (v[1:] >= VDD / 2))[0]
    assert t[up] + (t[up + 1] - t[up]) / 2 == pytest.approx(edges, abs=1e-15)


def test_loop_include_refuses_a_state_that_is_not_a_number(tmp_path, monkeypatch):
    deck_env(tmp_path, monkeypatch)
    with pytest.raises(loop.spice.SimError, match="xpll.xlpf.nz"):
        loop.loop_case(5, {"vctrl": 0.3, "xpll.xlpf.nz": float("inf")}, 12e-9)


@pytest.mark.parametrize("deck", ["OPEN_DECK", "STEP_DECK", "SETTLE_UP_DECK", "SETTLE_DECK"])
def test_a_garbled_or_missing_loop_deck_fails(tmp_path, monkeypatch, deck):
    path = tmp_path / "deck.sp"
    path.write_text(getattr(loop, deck).read_text().replace(".include case.inc", "* no include"))
    with pytest.raises(loop.spice.SimError, match="case.inc"):
        loop.pumpchar.read_deck(path)
    with pytest.raises(loop.spice.SimError, match="missing deck"):
        loop.pumpchar.read_deck(tmp_path / "none.sp")


def test_merged_cells_merge_identical_parallel_units_only(tmp_path):
    print("the loop's runs read the cells with identical parallel units as one instance")
    net = tmp_path / "cells.sp"
    net.write_text(".subckt akerin_cp vdd vss x\n"
                   "N1 x x vss vss nmos_lvt l=20n nfin=2\nN2 x x vss vss nmos_lvt l=20n nfin=2\n"
                   "N3 x x y vss nmos_lvt l=20n nfin=2\n"
                   "N4 x x vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01\nC1 x vss {1f*cspread}\n"
                   ".ends akerin_cp\n")
    files = loop.merged_cells(net)
    assert list(files) == ["cells.spice"]
    cell = files["cells.spice"].splitlines()
    assert cell == [".subckt akerin_cp vdd vss x", "N1 x x vss vss nmos_lvt l=20n nfin=2 m=2",
                    "N3 x x y vss nmos_lvt l=20n nfin=2", "N4 x x vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01",
                    "C1 x vss {1f*cspread}", ".ends akerin_cp"]
    # the merged text keeps every node the settling run probes
    assert loop.subckt_nodes(files["cells.spice"], "akerin_cp") == loop.subckt_nodes(net.read_text(), "akerin_cp")


def test_merged_cells_refuse_a_missing_or_garbled_netlist(tmp_path):
    with pytest.raises(loop.spice.SimError, match="missing cell netlist"):
        loop.merged_cells(tmp_path / "nokit.spice")
    net = tmp_path / "cells.sp"
    net.write_text(".subckt akerin_cp vdd vss x\nN1 x x vss vss nmos_lvt l=20n nfin\n.ends akerin_cp\n")
    with pytest.raises(loop.spice.SimError, match="unparsed"):
        loop.merged_cells(net)


def test_subckt_nodes_lists_inner_nodes_once():
    text = "\n".join([
        "* a cell",
        ".subckt cellx vdd vss a y",
        "N1 m a vss vss nmos_lvt l=20n nfin=2  $ note",
        "N2 y m vdd vdd pmos_lvt l=20n nfin=2",
        "R1 y z {1k*rspread}",
        "C1 z vss {1f*cspread}",
        "Cw m vss {cwire}",
        ".ends cellx",
        ".subckt other vdd q",
        "N3 q q w vdd pmos_lvt l=20n nfin=1",
        ".ends other",
    ])
    ports, inner = loop.subckt_nodes(text, "cellx")
    assert ports == ["vdd", "vss", "a", "y"]
    assert inner == ["m", "z"]
    with pytest.raises(loop.spice.SimError):
        loop.subckt_nodes(text, "missing")
    with pytest.raises(loop.spice.SimError):
        loop.subckt_nodes(text.replace("R1 y z", "B1 y z"), "cellx")


def test_settled_state_judges_the_nets_between_blocks():
    t = np.linspace(0, 200e-9, 2001)
    tab = {"time": t,
           "v(vbn)": 0.3223 + 0 * t,
           "v(up)": 0.7 - 0.05 * np.exp(-t / 100e-9),            # a logic level still creeping
           "v(vmid)": 0.33 + 2e-3 * np.exp(-t / 60e-9),          # 0.3 mV to go: within 0.5
           "v(xc.sr4_2)": 0.33 - 0.1 * t / t[-1]}                # an off stack's inner node: not judged
    probes = {"v(vbn)": "xpll.vbn", "v(up)": "xpll.up", "v(vmid)": "xpll.vmid", "v(xc.sr4_2)": "xpll.xcp.sr4_2"}
    state = loop.settled(tab, probes, loop.NETS, VDD)
    assert state["xpll.vbn"] == pytest.approx(0.3223)
    assert state["xpll.up"] == pytest.approx(0.7 - 0.05 * np.exp(-2.0))
    assert state["xpll.xcp.sr4_2"] == pytest.approx(0.23)
    tab["v(vmid)"] = 0.33 + 20e-3 * np.exp(-t / 60e-9)          # 1.8 mV over the last 40 ns
    with pytest.raises(loop.spice.SimError):
        loop.settled(tab, probes, loop.NETS, VDD)
    tab["v(vmid)"] = 0.33 + 0 * t
    tab["v(vbn)"] = 0.35 + 0.1 * t / t[-1]                       # a mid-rail net still moving
    with pytest.raises(loop.spice.SimError):
        loop.settled(tab, probes, loop.NETS, VDD)


def test_bias_decks_power_up_then_settle_from_its_state():
    probes = {"v(vbn)": "xpll.vbn", "v(xb.cz)": "xpll.xbias.cz"}
    up = loop.bias_case("h.sp", "n.sp", 0.2721, probes, None)
    up_deck = loop.pumpchar.read_deck(loop.SETTLE_UP_DECK)
    assert brace_names(up_deck) == set(include_params(up)) | {"vdd"}
    p = include_params(up)
    assert p["vstart"] == "0.272100" and p["tramp"] == "2.0000e-09" and p["tstop"] == "5.0000e-09"
    assert (p["icp2"], p["icp1"], p["icp0"]) == ("0", "1", "1")
    assert "Vdd vdd 0 pwl(0 0 {tramp} {vdd})" in up_deck and "Vhold hold_s 0 pwl(0 0 {tramp} 0)" in up_deck
    assert ".tran 10p {tstop} 0 20p uic" in up_deck and "wrnodev state.ic" in up_deck
    assert "wrdata" not in up_deck and ".ic v(" not in up and ".save" not in up
    rest = loop.bias_case("h.sp", "n.sp", 0.2721, probes, {"vdd": VDD, "xb.cz": 0.512345678})
    deck = loop.pumpchar.read_deck(loop.SETTLE_DECK)
    assert brace_names(deck) == set(include_params(rest)) | {"vdd"}
    assert "Vdd vdd 0 {vdd}\n" in deck and "pwl" not in deck.lower()
    assert ".ic v(xb.cz)=0.512346\n" in rest
    # the rest of the 250 ns, with an operating point held at the state, never uic
    assert ".tran 10p {tstop} 0 {tmax}\n" in deck
    assert include_params(rest)["tstop"] == "2.4500e-07" and include_params(rest)["tmax"] == "1e-10"
    assert ".save v(vbn) v(xb.cz)\n" in rest
    assert "wrdata state.txt all" in deck and "wrnodev" not in deck
    with pytest.raises(loop.spice.SimError, match="probe"):
        loop.bias_case("h.sp", "n.sp", 0.2721, {}, {"xb.cz": 0.5})


def test_probe_table_names_the_saved_columns_as_the_probes(tmp_path):
    probes = {"v(vbn)": "xpll.vbn", "v(xb.cz)": "xpll.xbias.cz"}
    f = tmp_path / "state.txt"
    # wrdata all: the scale again as a vector, and the nodes by their own names
    f.write_text(" time vbn time xb.cz\n 0 0.30 0 0.50\n 1e-9 0.31 1e-9 0.52\n")
    tab = loop.probe_table(f, probes)
    assert tab["v(vbn)"] == pytest.approx([0.30, 0.31]) and tab["v(xb.cz)"] == pytest.approx([0.50, 0.52])
    assert tab["time"] == pytest.approx([0.0, 1e-9])
    f.write_text(" time vbn time\n 0 0.30 0\n 1e-9 0.31 1e-9\n")
    with pytest.raises(loop.spice.SimError, match="xb.cz"):
        loop.probe_table(f, probes)
    f.write_text(" time vbn time xb.cz\n 0 0.30 0 0.5x\n")
    with pytest.raises(loop.spice.SimError):
        loop.probe_table(f, probes)


def fake_start(table, params, n):
    """A cold start that only echoes its ratio, and fails at N = 14 when asked to."""
    if params.get("fail_at") == n:
        raise loop.model_bench.Stop(f"N = {n}: made-up failure")
    return {"ratio": n, "pid": os.getpid(), "table": table["name"]}


def test_cold_starts_keep_each_ratio_and_raise_a_failure():
    mb = loop.model_bench
    print("cold starts side by side: each result under its own ratio", flush=True)
    out = mb.cold_starts({"name": "t"}, {}, ratios=(16, 12, 14), start=fake_start)
    assert list(out) == [16, 12, 14]
    assert all(out[n]["ratio"] == n and out[n]["table"] == "t" for n in out)
    assert all(out[n]["pid"] != os.getpid() for n in out)
    with pytest.raises(mb.Stop, match="N = 14"):
        mb.cold_starts({"name": "t"}, {"fail_at": 14}, ratios=(12, 14, 16), start=fake_start)


def test_open_loop_starts_with_the_gate_filter_bypassed_and_the_step_run_without():
    bias = {"xpll.xbias.gf": 0.3223, "xpll.xbias.den": 0.4972, "xpll.xbias.denb": 0.0012,
            "xpll.xbias.dens": 0.6988}
    start = loop.start_nodes(0.38, bias, 0.7)
    # den low as if en had just risen: dens low and denb high turn the bypass on
    assert (start["xpll.xbias.den"], start["xpll.xbias.denb"], start["xpll.xbias.dens"]) == (0.0, 0.7, 0.0)
    assert start["xpll.xbias.gf"] == 0.3223 and start["vctrl"] == 0.38 == start["xpll.xlpf.nz"]
    with pytest.raises(ValueError):
        loop.start_nodes(0.38, bias)
    # no bias: only the filter's nodes
    assert loop.start_nodes(0.38) == {"vctrl": 0.38, "xpll.xlpf.nz": 0.38}
    state = dict(start, **{loop.REPLICA: 0.19, "xpll.xbias.den": 0.03})
    resumed = loop.resume_nodes(state, 0.385, bias)
    for n in loop.ENABLE_DELAY:
        assert resumed[n] == bias[n]
    assert resumed[loop.REPLICA] == pytest.approx(0.195)
    # without the bias the open-loop run's own delay nodes go on
    assert loop.resume_nodes(state, 0.385)["xpll.xbias.den"] == 0.03
