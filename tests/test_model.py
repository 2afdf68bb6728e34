"""Tests of akerin/model.py: the tuning fit, the event readers, the lock figures, the hold error, the
loop gain, and one short ngspice run of the model (a phase step must read +step first, and decay); the
event deck's cold start and the model bench's cold starts."""

import importlib.util
import os
import pathlib
import shutil

import numpy as np
import pytest

from akerin import model, spice

TT = {"vdd": 0.7, "rspread": 1.0, "cspread": 1.0}


def test_table_passes_through_every_point_and_extends_by_end_slope():
    v = np.array([0.15, 0.20, 0.2655, 0.3255, 0.3855, 0.45, 0.50])
    f = np.array([[1.0 + 0.3 * b + 4.0 * x + (2.0 if x > 0.3 else 0.0) for x in v] for b in range(8)])
    fit = model.fit_vco({"vctrl": v, "f_ghz": f, "vdd": 0.7, "vmid": 0.3287})
    assert fit["vfit"] == pytest.approx(0.3287)
    assert fit["levels"].size == 8 and fit["levels"][-1] == pytest.approx(0.55)
    for b in (0, 5):
        for x, y in zip(v, f[b]):
            assert model.ring_f(fit, b, x) == pytest.approx(y)
    # between levels: linear; band 5 at the middle of 0.3255..0.3855 (f jumps by 2 GHz across 0.3)
    assert model.ring_f(fit, 5, 0.3555) == pytest.approx(0.5 * (f[5, 3] + f[5, 4]))
    # beyond the table: the end slope (4 GHz/V), on both sides, and never below the floor
    assert model.ring_f(fit, 2, 0.60) == pytest.approx(f[2, -1] + 4.0 * 0.10)
    assert model.ring_f(fit, 2, 0.05) == pytest.approx(f[2, 0] - 4.0 * 0.10)
    assert model.ring_f(fit, 0, -2.0) == pytest.approx(0.05)


@pytest.mark.parametrize("bad", [
    {"vctrl": np.linspace(0.1, 0.5, 5), "f_ghz": np.ones((7, 5))},            # 7 bands
    {"vctrl": np.linspace(0.5, 0.1, 5), "f_ghz": np.ones((8, 5))},            # descending
    {"vctrl": np.linspace(0.1, 0.5, 5), "f_ghz": np.full((8, 5), np.nan)},    # NaN
    {"vctrl": np.linspace(0.1, 0.5, 5), "f_ghz": -np.ones((8, 5))},           # negative f
    {"vctrl": np.array([0.3]), "f_ghz": np.ones((8, 1))},                     # one level
    {"vctrl": np.linspace(0.1, 0.5, 9), "f_ghz": np.ones((8, 9))},            # more than 8 levels
])
def test_fit_rejects_garbled_tables(bad):
    with pytest.raises(ValueError):
        model.fit_vco(bad)


def test_made_up_table_ends():
    tab = model.dev_table(0.7)
    fit = model.fit_vco(tab)
    f_mid = [model.ring_f(fit, b, 0.325) for b in range(8)]
    assert f_mid[0] == pytest.approx(3.5, rel=1e-6)
    assert f_mid[7] == pytest.approx(5.4, rel=1e-6)
    assert np.all(np.diff(f_mid) > 0)


def test_rising_edges_only_from_low():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([1, 0, 1, 0, -1, 1])      # starts high: not an edge; unknown then 1: not an edge
    assert list(model.rising(t, v)) == [2.0]


def test_read_events(tmp_path):
    p = tmp_path / "ev.txt"
    p.write_text("Time or Step\nfb_d\n\n0.000000000e+00    0s\n1.5e-09    1s\n2.0e-09    0s\n3.5e-09    1s\n")
    t, v = model.read_events(p)
    assert list(model.rising(t, v)) == [1.5e-9, 3.5e-9]
    with pytest.raises(spice.SimError):
        model.read_events(tmp_path / "missing.txt")
    q = tmp_path / "garbled.txt"
    q.write_text("no events here\n")
    with pytest.raises(spice.SimError):
        model.read_events(q)


def test_lock_figures_last_bad_cycle_and_missing_edges():
    T = model.TREF
    ref = 1e-9 + T * np.arange(100)
    err = np.where(np.arange(100) < 40, 200e-12, 5e-12)
    err[60] = -31e-12                                   # a late excursion, negative: still bad
    keep = np.arange(100) != 80                         # cycle 80 has no fb edge: bad too
    t_slow = np.linspace(0, ref[-1], 2000)
    f = model.lock_figures(ref, ref[keep], err[keep], t_slow, 0.3 + 0 * t_slow, t_close=ref[10])
    assert f["lock_time_us"] == pytest.approx(ref[81] * 1e6)
    assert f["locked"] and f["vctrl_lock_v"] == pytest.approx(0.3)
    err2 = err.copy()
    err2[95] = 40e-12                                   # bad inside the last 10: not locked
    f2 = model.lock_figures(ref, ref, err2, t_slow, 0.3 + 0 * t_slow, t_close=ref[10])
    assert not f2["locked"]


def test_first_cut_pump_scales_with_vdd_over_r_and_pwl_text():
    p_tt = model.first_cut(TT)
    p_ss = model.first_cut({"vdd": 0.665, "rspread": 1.2, "cspread": 1.2})
    assert model.pump_at(p_tt["pump"], 0.3) == pytest.approx(16e-6)
    assert model.pump_at(p_ss["pump"], 0.3) == pytest.approx(16e-6 * 0.665 / 0.7 / 1.2)
    assert p_ss["r"] == pytest.approx(6e3) and p_ss["c1"] == pytest.approx(24e-12)
    text = model._pwl_expr([0.1, 0.3, 0.5], [16e-6, 16e-6, 8e-6])
    assert text == "pwl(v(vctrl), 0.1, 1.6e-05, 0.3, 1.6e-05, 0.5, 8e-06)"


def test_pump_at_is_the_mean_of_unequal_up_and_down():
    pump = {"vctrl": np.array([0.1, 0.5]), "i_up": np.array([20e-6, 10e-6]), "i_dn": np.array([12e-6, 16e-6])}
    assert model.pump_at(pump, 0.3) == pytest.approx(0.5 * (15e-6 + 14e-6))


def test_check_params_refuses_missing_or_garbled():
    p = model.first_cut(TT)
    model.check_params(p)
    for key in ("t_rst", "pump", "hold"):
        q = dict(p)
        del q[key]
        with pytest.raises(ValueError):
            model.check_params(q)
    with pytest.raises(ValueError):
        model.check_params(dict(p, tau_vi=0.0))
    with pytest.raises(ValueError):
        model.check_params(dict(p, r=float("nan")))
    with pytest.raises(ValueError):
        model.check_params(dict(p, hold={"vctrl": np.array([0.4, 0.2]), "i": np.array([1e-5, -1e-5])}))


def test_hold_error_known_answer():
    # C1 from 0 V towards vmid with tau = 120 ns: 325.5 mV exp(-409.6/120) = 10.71 mV at 128 cycles
    vmid, tau = 0.3255, 120e-9
    t = np.linspace(0, 1e-6, 1001)
    v = vmid * (1 - np.exp(-t / tau))
    t_count = 128 * model.TREF
    assert model.hold_error_mv(t, v, t_count, vmid) == pytest.approx(325.5 * np.exp(-409.6 / 120), abs=0.02)
    assert model.hold_error_mv(t, v, t_count / 2, vmid) == pytest.approx(325.5 * np.exp(-204.8 / 120), abs=0.05)
    with pytest.raises(ValueError):
        model.hold_error_mv(t, v, 2e-6, vmid)


def test_lock_time_is_the_later_of_flag_and_phase():
    T = model.TREF
    ref = 1e-9 + T * np.arange(100)
    err = np.where(np.arange(100) < 40, 200e-12, 5e-12)
    t_slow = np.linspace(0, ref[-1], 2000)
    vc = 0.3 + 0 * t_slow
    late_flag = model.lock_figures(ref, ref, err, t_slow, vc, t_close=ref[10], t_flag=ref[60])
    early_flag = model.lock_figures(ref, ref, err, t_slow, vc, t_close=ref[10], t_flag=ref[20])
    assert late_flag["lock_time_us"] == pytest.approx(ref[60] * 1e6)
    assert early_flag["lock_time_us"] == pytest.approx(ref[40] * 1e6)
    assert late_flag["locked"] and early_flag["locked"]
    never = model.lock_figures(ref, ref, err, t_slow, vc, t_close=ref[10], t_flag=float("nan"))
    assert not never["locked"]


def test_step_reads_plus_step_first_and_settles(tmp_path, monkeypatch):
    # a check that can't run fails: no skip when a tool is missing
    for tool in ("ngspice", "openvaf"):
        assert shutil.which(tool), f"{tool} is not installed: the model's run can't be tested"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tab = model.dev_table(0.7)
    vlock = 5.0 / (5.4 * (5.4 / 3.5) ** (-1 / 7)) * 0.475 - 0.15
    r = model.step(tab, model.first_cut(TT), band=6, vctrl0=vlock, ratio=16, step_ps=100.0, cycles=40,
                   name="t_step")
    assert len(r["phase_error"]) == 40
    e = r["phase_error"] * 1e12
    assert e[0] == pytest.approx(100.0, abs=5.0)        # reference early: fb late, positive
    assert e[1] < e[0]                                  # and correcting
    assert np.max(np.abs(e[-5:])) < 30.0


def test_loop_gain_known_answer_and_corner_free():
    tab = model.dev_table(0.7)
    vl = 0.318
    p = model.first_cut(TT)
    g = model.loop_gain(tab, p, band=6, vctrl=vl, ratio=16)
    k = g["kvco_ghz_per_v"] * 1e9
    assert k == pytest.approx(5.4 * (5.4 / 3.5) ** (-1 / 7) / 0.475 * 1e9, rel=1e-6)
    # well above the zero and below the pole, |L| = Icp Kvco R / (2 pi f N)
    assert g["bw_mhz"] == pytest.approx(16e-6 * k * 5e3 / (2 * np.pi * 16) / 1e6, rel=0.06)
    assert 55 < g["pm_deg"] < 70
    # the pump follows the resistors (I_u = k vdd / R_u): fc hardly moves with R
    g8 = model.loop_gain(tab, p, band=6, vctrl=vl, ratio=16, r_scale=0.8, c_scale=1.2)
    assert g8["bw_mhz"] == pytest.approx(g["bw_mhz"], rel=0.05)
    assert g8["r"] == pytest.approx(4e3) and g8["c1"] == pytest.approx(24e-12)
    # the scales replace the corner's spread rather than multiply it
    p_ss = dict(p, r=6e3, c1=24e-12, c2=0.804e-12, rspread=1.2, cspread=1.2)
    g_ss = model.loop_gain(tab, p_ss, band=6, vctrl=vl, ratio=16, r_scale=0.8, c_scale=1.2)
    assert g_ss["r"] == pytest.approx(4e3) and g_ss["c1"] == pytest.approx(24e-12)
    # half the pump current: about half the bandwidth and less margin
    gh = model.loop_gain(tab, p, band=6, vctrl=vl, ratio=16, icp_scale=0.5)
    assert gh["icp"] == pytest.approx(0.5 * g["icp"])
    assert 0.45 < gh["bw_mhz"] / g["bw_mhz"] < 0.65 and gh["pm_deg"] < g["pm_deg"]
    # a 5 ns V-to-I pole costs about atan(2 pi fc 5 ns) of margin
    gp = model.loop_gain(tab, dict(p, tau_vi=5e-9), band=6, vctrl=vl, ratio=16)
    lost = np.degrees(np.arctan(2 * np.pi * g["bw_mhz"] * 1e6 * 5e-9))
    assert g["pm_deg"] - gp["pm_deg"] == pytest.approx(lost, abs=3.0)


def complex_loop_gain(f, g, p, ratio=16):
    """L(f) as one complex product, for the margin tests to unwrap on their own."""
    s = 2j * np.pi * f
    r, c1, c2 = g["r"], g["c1"], g["c2"]
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return (g["icp"] * g["kvco_ghz_per_v"] * 1e9 * z / (ratio * s) * np.exp(-s * model.TREF / 2)
            / (1 + s * p["tau_vi"]))


@pytest.mark.parametrize("c1, sign", [(0.5e-12, -1), (20e-12, 1), (2e-12, 1)])
def test_phase_margin_is_unwrapped_and_signed(c1, sign):
    tab = model.dev_table(0.7)
    p = dict(model.first_cut(TT), c1=c1)
    g = model.loop_gain(tab, p, band=6, vctrl=0.318, ratio=16)
    fc = g["bw_mhz"] * 1e6
    assert abs(complex_loop_gain(fc, g, p)) == pytest.approx(1.0, rel=1e-6)
    # the phase unwrapped along a sweep from 1 kHz, where L is two integrators (-180 deg)
    f = np.logspace(3, np.log10(fc), 4001)
    phase = np.degrees(np.unwrap(np.angle(complex_loop_gain(f, g, p))))
    phase += 360 * np.round((-180 - phase[0]) / 360)
    assert g["pm_deg"] == pytest.approx(180 + phase[-1], abs=1e-6)
    assert np.sign(g["pm_deg"]) == sign and g["stable"] == (sign > 0)
    # C1 = 0.5 pF puts the zero above fc: the margin is a few degrees negative, never about 356
    if sign < 0:
        assert -10 < g["pm_deg"] < 0


def tt_fit(**over):
    """The ring table and fitted values of a model bench run at tt (N = 16 locks in band 6 at 0.272 V)."""
    table = {"vctrl": np.array([0.20, 0.3255, 0.45]), "vdd": 0.7, "vmid": 0.3274,
             "f_ghz": np.array([[1.6928, 2.2082, 2.7495], [1.8855, 2.4629, 3.0724], [2.1293, 2.7864, 3.4849],
                                [2.4387, 3.1985, 4.0088], [2.8620, 3.7592, 4.7259], [3.4277, 4.5085, 5.6711],
                                [4.2503, 5.5565, 6.9346], [5.3800, 6.8704, 8.3637]])}
    v = np.array([0.20, 0.326, 0.45])
    params = dict(model.first_cut(TT), r=4.994e3, c1=20e-12, c2=0.6705e-12, tau_vi=211e-12,
                  pump={"vctrl": v, "i_up": np.array([15.56, 16.14, 16.29]) * 1e-6,
                        "i_dn": np.array([15.54, 16.14, 16.31]) * 1e-6})
    params.update(over)
    return table, params


def test_phase_margin_of_the_tt_fit_and_a_tiny_c1():
    table, params = tt_fit()
    g = model.loop_gain(table, params, band=6, vctrl=0.272, ratio=16)
    # the bench printed 8.05 MHz and 64.25 deg from its finer pump table
    assert g["bw_mhz"] == pytest.approx(8.05, rel=0.01) and g["pm_deg"] == pytest.approx(64.25, abs=0.1)
    # C1 = 0.5 pF: a wrapped angle would read about 355.7 deg
    table, params = tt_fit(c1=0.5e-12)
    g = model.loop_gain(table, params, band=6, vctrl=0.272, ratio=16)
    assert g["bw_mhz"] == pytest.approx(15.1, abs=0.1)
    assert g["pm_deg"] == pytest.approx(-4.3, abs=0.15) and not g["stable"]


def test_loop_factors_phase_by_hand():
    # R C1 = 1/w, R C1 C2/(C1 + C2) = 0 and no delays: -180 + 45 deg
    w = 2 * np.pi * 1e6
    mag, phase = model.loop_factors(1e6, 1.0, 1.0, 1, 1.0 / (w * 1e-12), 1e-12, 1e-30, 0.0)
    assert phase == pytest.approx(-135.0 - np.degrees(w * model.TREF / 2), abs=1e-9)
    assert mag == pytest.approx(np.sqrt(2) / (1e-12 * w ** 2), rel=1e-6)


def test_read_tuning_round_trip_and_garbled(tmp_path):
    p = tmp_path / "tuning.txt"
    head = "# akerin_vco f (GHz), schematic; vdd = 0.700 V, vmid = 0.3251 V; ck loaded by x\n"
    body = "band   0.1500   0.3250   0.5000\n" + "".join(
        f"{b:4d}   {3 + 0.2 * b:.4f}   {4 + 0.2 * b:.4f}   {5 + 0.2 * b:.4f}\n" for b in range(8))
    p.write_text(head + body)
    t = model.read_tuning(p)
    assert t["vmid"] == pytest.approx(0.3251) and t["vdd"] == pytest.approx(0.7)
    assert t["f_ghz"].shape == (8, 3) and t["f_ghz"][7, 2] == pytest.approx(6.4)
    q = tmp_path / "bad.txt"
    q.write_text(head + body.replace("4.2000", "x"))
    with pytest.raises(spice.SimError):
        model.read_tuning(q)
    q.write_text(head + "\n".join(body.splitlines()[:-1]))       # band 7 missing
    with pytest.raises(spice.SimError):
        model.read_tuning(q)



# event deck: the square ring and the reference from a d_source file

def _source_lines(text):
    rows = [ln.split() for ln in text.splitlines() if ln.strip() and not ln.startswith("*")]
    return [(float(t), state) for t, state in rows]


def test_ref_source_known_answer():
    T = model.TREF
    rows = _source_lines(model.ref_source([1e-9, 1e-9 + T], 1e-9 + 1.4 * T))
    assert [state for _, state in rows] == ["0s", "1s", "0s", "1s"]
    assert [t for t, _ in rows] == pytest.approx([0.0, 1e-9, 1e-9 + T / 2, 1e-9 + T])
    # the second fall lies past t_stop, so it is left out
    assert len(_source_lines(model.ref_source([1e-9, 1e-9 + T], 1e-9 + 2 * T))) == 5


def test_ref_source_keeps_a_gap_and_a_new_period():
    T = model.TREF
    edges = np.concatenate([1e-9 + T * np.arange(5), 1e-9 + T * 9 + 1.25 * T * np.arange(4)])
    rows = _source_lines(model.ref_source(edges, 1e-6))
    rises = [t for t, state in rows if state == "1s"]
    assert rises == pytest.approx(list(edges))
    assert np.all(np.diff([t for t, _ in rows]) > 0)


def _decks():
    tab = model.dev_table(0.7)
    p = model.first_cut(TT)
    edges = 1e-9 + model.TREF * np.arange(20)
    return [model.build_deck(model.fit_vco(tab), p, 16, edges, 60e-9, 0.3, model.fixed_logic(6), "fixed levels",
                             "deck kind", square=square) for square in (False, True)]


def test_deck_kinds():
    smooth, square = _decks()
    assert "Cck ck 0 1p" in smooth and "Vref ref_a 0 PWL(" in smooth and "d_source" not in smooth
    assert "square=1" not in smooth
    assert "Cck" not in square and "Vref" not in square and "square=1 tstep=3.8e-12" in square
    assert "Cup up_a 0 1p" in square and "Cup" not in smooth
    assert f'd_source input_file="{model.REF_FILE}"' in square
    # the reset bridge of the logic text uses the reference's bridge model in both
    assert all(".model ref_bridge adc_bridge" in d for d in (smooth, square))


def test_square_ring_follows_the_smooth_ring(tmp_path, monkeypatch):
    # a closed loop pulled in from 5 mV off its lock point, once in each deck
    for tool in ("ngspice", "openvaf"):
        assert shutil.which(tool), f"{tool} is not installed: the model's run can't be tested"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tab = model.dev_table(0.7)
    fit = model.fit_vco(tab)
    p = model.first_cut(TT)
    vlock = 5.0 / (5.4 * (5.4 / 3.5) ** (-1 / 7)) * 0.475 - 0.15
    t_stop = 0.6e-6
    edges = 1e-9 + model.TREF * np.arange(int(t_stop / model.TREF))
    errors = []
    for square, t_max in ((False, 4e-12), (True, 50e-12)):
        deck = model.build_deck(fit, p, 16, edges, t_stop, vlock + 0.005, model.fixed_logic(6), "fixed levels",
                                f"square {square}", t_max=t_max, square=square)
        d, _ = spice.run(deck, f"t_ring_{int(square)}", osdi=[model.osdi_path()],
                         inputs={model.REF_FILE: model.ref_source(edges, t_stop)})
        fb = model.rising(*model.read_events(d / "fb_events.txt"))
        ref = model.rising(*model.read_events(d / "ref_events.txt"))
        errors.append(model.edge_errors(ref, fb)[1] * 1e12)
    smooth, square = errors
    assert smooth.size == square.size > 100
    assert np.max(np.abs(smooth)) > 100.0                # a real pull-in, not a run in lock
    # within 2.4 ps when written, over a pull-in of 367 ps
    assert np.max(np.abs(square - smooth)) < 5.0
    assert np.max(np.abs(square[-20:] - smooth[-20:])) < 1.5


# cold starts in the event deck

class Captured(Exception):
    """Stops a run at its deck, before ngspice."""


def test_cold_start_event_deck_gets_its_step_and_reference_file(monkeypatch):
    seen = {}

    def capture(deck, name, inputs=None):
        seen.update(deck=deck, inputs=inputs)
        raise Captured

    monkeypatch.setattr(model, "_run", capture)
    tab, p = model.dev_table(0.7), model.first_cut(TT)
    with pytest.raises(Captured):
        model.cold_start(tab, p, t_stop=0.5e-6, logic="* logic", square=True, t_max=9e-12)
    assert "square=1 tstep=8.55e-12" in seen["deck"] and ".tran 1e-09 5e-07 0 9e-12 uic" in seen["deck"]
    rises = [t for t, state in _source_lines(seen["inputs"][model.REF_FILE]) if state == "1s"]
    assert rises[0] == pytest.approx(1e-9) and len(rises) == 156
    assert np.diff(rises) == pytest.approx(np.full(155, model.TREF))
    # the smooth deck reads no file
    with pytest.raises(Captured):
        model.cold_start(tab, p, t_stop=0.5e-6, logic="* logic")
    assert seen["inputs"] is None and "Cck ck 0 1p" in seen["deck"] and " 0 4e-12 uic" in seen["deck"]


def test_cold_start_event_deck_refuses_the_default_band_search():
    with pytest.raises(ValueError, match="d_cosim delay"):
        model.cold_start(model.dev_table(0.7), model.first_cut(TT), square=True)


def _model_bench():
    path = pathlib.Path(__file__).resolve().parents[1] / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench_under_test", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_model_bench_cold_start_step_stays_under_the_cosim_delay(monkeypatch):
    mb = _model_bench()
    seen = {}

    def capture(table, params, **args):
        seen.update(args)
        raise Captured

    monkeypatch.setattr(mb.model, "cold_start", capture)
    monkeypatch.setattr(mb.ctrl, "lib", lambda: pathlib.Path("/nonexistent/akerin_ctrl_cosim.so"))
    monkeypatch.setattr(mb.ctrl, "set_scenario", lambda name, **args: None)
    with pytest.raises(Captured):
        mb.cold({}, {"t_div": 50e-12}, 14)
    assert seen["square"] and seen["t_max"] == mb.T_MAX < mb.ctrl.COSIM_DELAY
    assert f"delay={mb.ctrl.COSIM_DELAY:.4g}" in seen["logic"]


def test_model_bench_cold_starts_in_turn_keep_order_and_stop_at_a_failure():
    mb = _model_bench()
    ran = []

    def start(table, params, n):
        ran.append(n)
        if params.get("fail_at") == n:
            raise mb.Stop(f"N = {n}: made-up failure")
        return {"ratio": n, "pid": os.getpid()}

    out = mb.cold_starts({}, {}, ratios=(16, 12, 14), start=start, side_by_side=False)
    assert list(out) == [16, 12, 14]
    assert all(out[n]["ratio"] == n and out[n]["pid"] == os.getpid() for n in out)
    ran.clear()
    with pytest.raises(mb.Stop, match="N = 14"):
        mb.cold_starts({}, {"fail_at": 14}, ratios=(12, 14, 16), start=start, side_by_side=False)
    assert ran == [12, 14]


def test_step_passes_its_largest_step_to_both_runs(monkeypatch):
    decks = []

    def fake_build(*args, **kwargs):
        decks.append(kwargs.get("t_max"))
        raise spice.SimError("stop after the deck")

    monkeypatch.setattr(model, "build_deck", fake_build)
    monkeypatch.setattr(model, "fit_vco", lambda table: {})
    with pytest.raises(spice.SimError):
        model.step({}, {}, band=5, t_max=1e-12)
    assert decks == [1e-12]
