"""Known-answer tests of the divider run's measurement (akerin.divchar), on synthetic tables: each
tight enough to catch a count off by one or by a factor of 2, a swapped edge or a swapped sign; the
worst pickers see unequal values in both orders; missing or garbled input must raise."""

import re

import numpy as np
import pytest

from akerin import divchar
from akerin.spice import SimError

PS = 1e-12
VDD = 0.7


def wave(t, rises, falls, edge=10 * PS):
    """0/VDD trapezoid on grid t with 50% points at the given rising and falling times."""
    pts = sorted([(r, 1) for r in rises] + [(f, 0) for f in falls])
    tp, vp = [t[0] - 1.0], [0.0 if not pts or pts[0][1] == 1 else VDD]
    for tc, lv in pts:
        tp += [tc - edge / 2, tc + edge / 2]
        vp += [VDD * (1 - lv), VDD * lv]
    return np.interp(t, tp, vp)


def synthetic(f_in, ratios, wrong=None, i_ps=-10e-6, i_sw=-4e-6, mc_delay=50 * PS, periods=divchar.PERIODS):
    """A table as the deck writes it, for a divider that divides right (or counts `wrong` = (N, k, d):
    the k-th counted interval of ratio N off by d). q2 falls 20 ps after each 4th ck edge; mc moves
    mc_delay after a decision edge."""
    per = 1.0 / f_in
    t_rst, segs, t_stop = divchar.schedule(f_in, ratios, periods)
    t = np.arange(0.0, t_stop, per / 40)
    ck_r = np.arange(0.0, t_stop - per, per) + per / 4
    fb_r = []
    for n, t0, t1 in segs:
        k0 = int(np.ceil((t0 - ck_r[0]) / per)) + 1
        j = 0
        while ck_r[0] + (k0 + n) * per < t1 - per:
            fb_r.append(ck_r[0] + k0 * per + 30 * PS)
            step = n
            if wrong and wrong[0] == n and j == divchar.SETTLE + wrong[1]:
                step = n + wrong[2]
            k0 += step
            j += 1
    fb_r = np.array(fb_r)
    fb_f = fb_r + 2 * per
    q2_f = ck_r[::4][1:] + 20 * PS
    q2_r = q2_f - 2 * per
    dec = ck_r[::4][1:]
    mc_r = dec[::2] + mc_delay
    mc_f = dec[1::2] + mc_delay
    return {
        "time": t,
        "v(ck)": wave(t, ck_r, ck_r + per / 2),
        "v(fb)": wave(t, fb_r, fb_f),
        "v(mc)": wave(t, mc_r, mc_f),
        "v(xps.q2)": wave(t, q2_r, q2_f),
        "i(Vdp)": np.full_like(t, i_ps),
        "i(Vds)": np.full_like(t, i_sw),
        "i(Vdk)": np.full_like(t, 2 * i_sw),
    }


def test_right_division_counts_every_ratio_and_power_and_margin():
    f = 5e9
    r = divchar.analyse(synthetic(f, (12, 16, 13)), f, (12, 16, 13), VDD)
    assert set(r["counts"]) == {12, 13, 16}
    assert all(c == 13 for c in r["counts"][13])
    assert all(c == 12 for c in r["counts"][12]) and len(r["counts"][12]) >= 3
    assert all(c == 16 for c in r["counts"][16]) and len(r["counts"][16]) >= 3
    assert divchar.count_error(r["counts"]) == 0
    # P = vdd * 10 uA = 7 uW and 2.8 uW: a swapped sign or supply would show
    assert r["power_prescaler_mw"] == pytest.approx(7e-3, rel=1e-6)
    assert r["power_swallow_mw"] == pytest.approx(2.8e-3, rel=1e-6)
    # mc moves 50 ps after a decision edge; the next decision is 4 periods (800 ps) later
    assert r["power_ck_driver_mw"] == pytest.approx(5.6e-3, rel=1e-6)
    assert r["mc_margin_periods"] == pytest.approx((800 - 50) / 200, abs=0.02)
    assert r["mc_delay_ps"] == pytest.approx(50, abs=0.5)


def test_a_miscount_shows_with_its_size_and_ratio():
    f = 5e9
    r = divchar.analyse(synthetic(f, (13, 15), wrong=(15, 1, 1)), f, (13, 15), VDD)
    assert all(c == 13 for c in r["counts"][13])
    assert sorted(set(r["counts"][15])) == [15, 16]
    assert divchar.count_error(r["counts"]) == 1


def test_shorter_stretches_still_count_and_catch_a_miscount():
    # five fb periods a ratio, as the loop bench runs it at 9.2 GHz
    f, ratios, periods = 9.2e9, (12, 13, 14, 15, 16), 5
    r = divchar.analyse(synthetic(f, ratios, periods=periods), f, ratios, VDD, periods)
    assert all(len(r["counts"][n]) >= 1 and set(r["counts"][n]) == {n} for n in ratios)
    assert divchar.count_error(r["counts"]) == 0
    for wrong in ((12, 0, -1), (16, 0, 1), (14, 0, 2)):
        tab = synthetic(f, ratios, wrong=wrong, periods=periods)
        r = divchar.analyse(tab, f, ratios, VDD, periods)
        assert divchar.count_error(r["counts"]) == abs(wrong[2])
        assert wrong[0] + wrong[2] in r["counts"][wrong[0]]


def test_count_error_picks_worst_in_either_order():
    assert divchar.count_error({12: [12, 14], 16: [15, 16]}) == 2
    assert divchar.count_error({16: [15, 16], 12: [14, 12]}) == 2
    assert divchar.count_error({12: [10], 13: [13]}) == 2
    assert divchar.count_error({13: [13], 12: [10]}) == 2


def test_counts_between_known_answer_and_half_rate_fb():
    ck = np.arange(100) * 1.0
    fb = np.array([2.5, 14.5, 26.5, 38.5])
    assert list(divchar.counts_between(ck, fb, 0)) == [12, 12, 12]
    assert list(divchar.counts_between(ck, fb[::2], 0)) == [24]
    assert list(divchar.counts_between(ck, fb, 1)) == [12, 12]


def test_counts_between_refuses_garbled_edges():
    ck = np.arange(100) * 1.0
    with pytest.raises(ValueError):
        divchar.counts_between(ck[50:], np.array([2.5, 14.5, 26.5]), 0)   # ck starts after fb
    with pytest.raises(ValueError):
        divchar.counts_between(ck, np.array([14.5, 2.5, 26.5]), 0)        # fb out of order
    with pytest.raises(ValueError):
        divchar.counts_between(ck, np.array([2.5, np.nan, 26.5]), 0)


def test_count_error_refuses_a_ratio_with_no_interval():
    with pytest.raises(ValueError):
        divchar.count_error({12: [12], 13: []})
    with pytest.raises(ValueError):
        divchar.count_error({})


def test_dead_divider_fails_the_analysis():
    f = 5e9
    tab = synthetic(f, (12, 16))
    tab["v(fb)"] = np.zeros_like(tab["time"])
    with pytest.raises(SimError):
        divchar.analyse(tab, f, (12, 16), VDD)


def test_missing_column_fails():
    f = 5e9
    tab = synthetic(f, (12,))
    del tab["v(xps.q2)"]
    with pytest.raises(KeyError):
        divchar.analyse(tab, f, (12,), VDD)


def test_ratio_codes_and_schedule():
    assert [divchar.ratio_codes(n) for n in range(12, 17)] == [
        (0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0)]
    for bad in (11, 17):
        with pytest.raises(ValueError):
            divchar.ratio_codes(bad)
    t_rst, segs, t_stop = divchar.schedule(5e9, (12, 16))
    assert segs[0][1] == t_rst and segs[1][1] == pytest.approx(segs[0][2])
    assert segs[1][2] - segs[1][1] == pytest.approx(divchar.PERIODS * 16 / 5e9)
    with pytest.raises(ValueError):
        divchar.schedule(0.0, (12,))
    with pytest.raises(ValueError):
        divchar.schedule(5e9, ())


def case_params(text):
    """name -> value of the .param lines of a case include."""
    return {k: float(v) for ln in text.splitlines() if ln.startswith(".param")
            for k, v in (kv.split("=") for kv in ln.split()[1:])}


def test_case_takes_its_largest_step_apart_from_the_output_step():
    def tran(**kw):
        p = case_params(divchar.case("h.spice", "n.spice", 9e9, (12, 16), VDD, step=1 * PS, **kw))
        return p["tstep"], p["tmax"]

    assert tran() == (1 * PS, 1 * PS)
    assert tran(max_step=2 * PS) == (1 * PS, 2 * PS)
    for bad in (0.0, -2 * PS):
        with pytest.raises(ValueError):
            tran(max_step=bad)


def test_committed_deck_reads_its_case_include():
    lines = divchar.DECK.read_text().splitlines()
    assert lines[0].startswith("Akerin divider") and lines[-1] == ".end"
    assert [ln for ln in lines if ln.lower().startswith(".include")] == [".include case.inc"]
    assert [ln for ln in lines if ln.startswith(".tran")] == [".tran {tstep} {tstop} 0 {tmax}"]
    assert "Xsw vdds 0 p m4 s1 s0 rst_n mc fb akerin_swallow" in lines
    # the ratio and reset sources come from the include, each behind its resistor here
    for k, node in (("m4", "m4"), ("s1", "s1"), ("s0", "s0"), ("rst", "rst_n")):
        assert f"R{'c' if k != 'rst' else ''}{k} {k}_s {node} 1000" in lines
        assert not any(ln.startswith(f"V{'c' if k != 'rst' else ''}{k} ") for ln in lines)


def test_case_gives_every_parameter_of_the_deck():
    text = divchar.DECK.read_text()
    used = {n for e in re.findall(r"\{([^}]*)\}", text) for n in re.findall(r"[a-z_]\w*", e)}
    given = case_params(divchar.case("h.spice", "n.spice", 7.5e9, divchar.RATIOS, VDD))
    assert used - {"vdd", "cwire"} == set(given)


def test_case_clock_and_stop_known_answer():
    f = 7.5e9
    text = divchar.case("h.spice", "n.spice", f, (12, 16), VDD, step=1 * PS, duty=0.4)
    lines = text.splitlines()
    assert lines[1:3] == [".include h.spice", ".include n.spice"]
    p = case_params(text)
    # 133.3 ps period, 20 ps edges, 60% of it low at the source less one edge
    assert p["tck"] == pytest.approx(1 / f, rel=1e-6)
    assert p["tedge"] == pytest.approx(20 * PS)
    assert p["tlow"] == pytest.approx(0.6 / f - 20 * PS, rel=1e-6)
    assert p["tramp"] == pytest.approx(divchar.T_RAMP)
    assert p["tstop"] == pytest.approx(divchar.schedule(f, (12, 16))[2], rel=1e-6)


def pwl_level(text, source, t):
    """A source's pwl() level at time t, from the include."""
    line = next(ln for ln in text.splitlines() if ln.startswith(source + " "))
    w = [float(x) for x in line[line.index("pwl(") + 4: line.rindex(")")].split()]
    return float(np.interp(t, w[0::2], w[1::2]))


@pytest.mark.parametrize("ratios", [(12, 13, 14, 15, 16), (16, 15, 13, 12)])
def test_case_schedule_sets_each_ratios_code_and_releases_reset(ratios):
    f = 5e9
    text = divchar.case("h.spice", "n.spice", f, ratios, VDD)
    t_rst, segs, _ = divchar.schedule(f, ratios)
    for n, t0, t1 in segs:
        mid = (t0 + t1) / 2
        got = tuple(round(pwl_level(text, f"Vc{k}", mid) / VDD) for k in ("m4", "s1", "s0"))
        assert got == divchar.ratio_codes(n), f"N = {n}"
    assert pwl_level(text, "Vrst", t_rst / 2) == 0.0
    assert pwl_level(text, "Vrst", t_rst + 1e-9) == pytest.approx(VDD)


def test_characterise_fails_without_its_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(divchar, "DECK", tmp_path / "none.sp")
    monkeypatch.setattr(divchar.spice, "corner_param", lambda name, default=None: "0.7")
    with pytest.raises(SimError, match="missing deck"):
        divchar.characterise(7.5, files=("h.spice", "n.spice"))


def test_fb_delay_from_its_decision_edge():
    per = 200 * PS
    t = np.arange(0.0, 40 * per, per / 40)
    ck_r = np.arange(0.0, 39 * per, per) + per / 4
    dec = ck_r[[4, 16, 28]]                         # decision edges, 12 periods apart
    q2_f = dec + 20 * PS                            # q2 falls 20 ps after each
    fb = dec + 260 * PS                             # fb 260 ps after: later than the next ck edge
    tab = {"v(xps.q2)": wave(t, q2_f - 2 * per, q2_f)}
    d = divchar.fb_delays(t, tab, ck_r, fb, VDD / 2)
    np.testing.assert_allclose(d, 260 * PS, atol=0.5 * PS)
    with pytest.raises(SimError):                   # an fb edge before any prescaler cycle
        divchar.fb_delays(t, tab, ck_r, np.array([ck_r[1]]), VDD / 2)


def test_ratios_without_swallow_give_no_mc_figures():
    f = 5e9
    r = divchar.analyse(synthetic(f, (12, 16)), f, (12, 16), VDD)
    assert np.isnan(r["mc_margin_periods"]) and np.isnan(r["mc_delay_ps"])
    assert divchar.count_error(r["counts"]) == 0


def test_mismatch_draw_is_fixed_per_seed_and_has_its_sigma():
    net = "\n".join([".subckt x vdd vss a y"]
                    + [f"N{k} y a vss vss nmos_lvt l=20n nfin=2 $ note" for k in range(4000)]
                    + ["Cw y vss {cwire}", ".ends"])
    a = divchar.with_mismatch(net, 3)
    assert a == divchar.with_mismatch(net, 3) and a != divchar.with_mismatch(net, 4)
    d = np.array([float(ln.split("delvtrand=")[1]) for ln in a.splitlines() if "delvtrand=" in ln])
    assert d.size == 4000 and "$" not in a
    assert np.std(d) == pytest.approx(0.012, rel=0.05) and abs(np.mean(d)) < 0.001
    assert "Cw y vss {cwire}" in a
    with pytest.raises(ValueError):
        divchar.with_mismatch(".subckt x a\nR1 a 0 1k\n.ends", 1)
