"""Known-answer tests of the model's block fits (akerin.blockfit) on synthetic tables, and of the block
runs' case includes and committed decks."""

import pathlib
import re

import numpy as np
import pytest

from akerin import blockfit, pumpchar, spice
from deckparams import brace_names, include_params as params_of  # noqa: E402

PS = 1e-12
VDD = 0.7


def trapezoid(t, rises, falls, ramp=6 * PS):
    """0/VDD waveform on grid t, 50% points at the given times, linear ramps of `ramp` 0 to VDD."""
    pts = sorted([(r, 1) for r in rises] + [(f, 0) for f in falls])
    tp, vp = [t[0] - 1.0], [0.0]
    for tc, lv in pts:
        tp += [tc - ramp / 2, tc + ramp / 2]
        vp += [VDD * (1 - lv), VDD * lv]
    return np.interp(t, tp, vp)


def detector_table(t_up, t_dn, reset, ramp=6 * PS):
    """The detector run as a tri-state detector with the given delays would write it."""
    s = blockfit.schedule(VDD)
    t = np.arange(0.0, s["detector_stop"], 0.5 * PS)
    ur, ufall, dr, dfall = [], [], [], []
    for r, f in zip(s["ref"], s["fb"]):
        u, d = r + t_up, f + t_dn
        clear = max(u, d) + reset
        ur.append(u), dr.append(d), ufall.append(clear), dfall.append(clear)
    high = blockfit.DETECTOR_PERIOD / 2
    return {"time": t,
            "v(ref)": trapezoid(t, s["ref"], s["ref"] + high, 20 * PS),
            "v(fb)": trapezoid(t, s["fb"], s["fb"] + high, 20 * PS),
            "v(up)": trapezoid(t, ur, ufall, ramp), "v(dn)": trapezoid(t, dr, dfall, ramp)}, s


def test_detector_delays_widths_and_edges():
    tab, s = detector_table(30 * PS, 25 * PS, 40 * PS)
    d = blockfit.detector(tab, VDD, s)
    assert d["t_up"] == pytest.approx(30 * PS, abs=0.3 * PS)
    assert d["t_dn"] == pytest.approx(25 * PS, abs=0.3 * PS)
    assert d["skew"] == pytest.approx(-5 * PS, abs=0.4 * PS)
    # coincident edges: up clears 40 ps after dn's later rise, dn 40 ps after its own
    assert d["width_up"] == pytest.approx(40 * PS, abs=0.3 * PS)
    assert d["width_dn"] == pytest.approx(45 * PS, abs=0.3 * PS)
    assert d["rise_up"] == pytest.approx(3.6 * PS, abs=0.2 * PS)


def test_detector_skew_has_its_sign_both_ways():
    a = blockfit.detector(*detector_table(22 * PS, 31 * PS, 40 * PS)[0:1], VDD, blockfit.schedule(VDD))
    assert a["skew"] == pytest.approx(9 * PS, abs=0.4 * PS)
    assert a["t_up"] == pytest.approx(22 * PS, abs=0.3 * PS)


def test_detector_with_a_dead_output_fails():
    tab, s = detector_table(30 * PS, 25 * PS, 40 * PS)
    tab["v(dn)"] = np.zeros_like(tab["time"])
    with pytest.raises(ValueError):
        blockfit.detector(tab, VDD, s)
    del tab["v(up)"]
    with pytest.raises(KeyError):
        blockfit.detector(tab, VDD, s)


def test_fit_detector_gives_the_deck_the_measured_pulse():
    det = {"t_up": 30 * PS, "t_dn": 26 * PS, "width_up": 50 * PS, "width_dn": 54 * PS,
           "rise_up": 6 * PS, "rise_dn": 6 * PS, "skew": -4 * PS}
    f = blockfit.fit_detector(det)
    assert f["t_edge"] == pytest.approx(10 * PS)
    assert f["t_up"] == pytest.approx(25 * PS) and f["t_dn"] == pytest.approx(21 * PS)
    # width 52 = t_rst + mean(t_up, t_dn) 23 + 2 ps of gates
    assert f["t_rst"] == pytest.approx(27 * PS)
    assert f["t_on"] == pytest.approx(52 * PS)
    det["width_up"] = det["width_dn"] = 20 * PS
    with pytest.raises(ValueError):
        blockfit.fit_detector(det)


def test_filter_known_network_and_a_wrong_one():
    f = np.logspace(3, 10, 71)
    s = 2j * np.pi * f
    r, c1, c2 = 6e3, 24e-12, 0.8e-12
    y = s * c2 + s * c1 / (1 + s * r * c1)
    got = blockfit.fit_filter(f, y.real, y.imag)
    assert got["r"] == pytest.approx(r, rel=1e-4)
    assert got["c1"] == pytest.approx(c1, rel=1e-4)
    assert got["c2"] == pytest.approx(c2, rel=1e-3)
    # C1 ten times smaller is told apart
    y2 = s * c2 + s * 2.4e-12 / (1 + s * r * 2.4e-12)
    assert blockfit.fit_filter(f, y2.real, y2.imag)["c1"] == pytest.approx(2.4e-12, rel=1e-3)
    # a resistor alone is no such filter
    with pytest.raises(ValueError):
        blockfit.fit_filter(f, np.full(f.size, 1 / r), np.zeros(f.size))
    with pytest.raises(ValueError):
        blockfit.fit_filter(f[::-1], y.real, y.imag)


def test_hold_fit_known_answer():
    v = blockfit.hold_levels(VDD)
    vm, r, src, snk = 0.330, 1200.0, 300e-6, 90e-6
    i = np.clip((vm - v) / r, -snk, src)
    h = blockfit.fit_hold(v, i)
    assert h["r_hold"] == pytest.approx(r, rel=1e-6)
    assert h["vmid_hold"] == pytest.approx(vm, abs=1e-6)
    assert h["i_hold_src"] == pytest.approx(min(src, vm / r))
    assert h["i_hold_snk"] == pytest.approx(snk)
    assert np.array_equal(h["hold"]["vctrl"], np.sort(v))
    assert np.all(np.diff(h["hold"]["i"]) <= 0)
    # the run order does not matter
    k = np.arange(v.size)[::-1]
    assert blockfit.fit_hold(v[k], i[k])["r_hold"] == pytest.approx(r, rel=1e-6)


def test_hold_levels_start_next_to_vmid():
    v = blockfit.hold_levels(VDD)
    vm = 0.465 * VDD
    assert abs(v[0] - vm) < 0.03 and abs(v[1] - vm) < 0.03
    assert v.min() == 0.0 and v.max() >= 0.45


def test_hold_fit_refuses_a_path_that_only_sources():
    v = blockfit.hold_levels(VDD)
    with pytest.raises(ValueError):
        blockfit.fit_hold(v, np.full(v.size, 10e-6))
    with pytest.raises(ValueError):
        blockfit.fit_hold(np.concatenate([v[:-1], v[:1]]), np.linspace(1e-4, -1e-4, v.size))


def first_order_edges(f0, f1, tau, t_step, t_end):
    """Rising edges of a ring whose frequency steps from f0 to f1 at t_step with time constant tau."""
    t = np.arange(0.0, t_end, 0.05 * PS)
    f = np.where(t < t_step, f0, f1 - (f1 - f0) * np.exp(-(t - t_step) / tau))
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    k = np.arange(1, int(phase[-1]))
    return np.interp(k, phase, t)


def test_step_tau_known_answer():
    for tau in (150 * PS, 400 * PS):
        e = first_order_edges(4.0e9, 4.6e9, tau, 2e-9, 6e-9)
        assert blockfit.step_tau(e, 2e-9, 4.0e9, 4.6e9) == pytest.approx(tau, rel=0.05)


def test_step_tau_downward_and_refusals():
    e = first_order_edges(5.0e9, 4.4e9, 250 * PS, 1e-9, 5e-9)
    assert blockfit.step_tau(e, 1e-9, 5.0e9, 4.4e9) == pytest.approx(250 * PS, rel=0.05)
    with pytest.raises(ValueError):
        blockfit.step_tau(e, 1e-9, 4.4e9, 4.4e9)
    with pytest.raises(ValueError):
        blockfit.step_tau(e[:3], 0.0, 5.0e9, 4.4e9)


def test_window_mean_is_time_weighted():
    t = np.array([0.0, 1.0, 1.1, 3.0])
    y = np.array([1.0, 1.0, 3.0, 3.0])
    assert blockfit._window_mean(t, y, 0.0, 3.0) == pytest.approx((1.0 + 0.2 + 5.7) / 3.0)
    with pytest.raises(ValueError):
        blockfit._window_mean(t, y, 5.0, 6.0)


# case includes and the committed decks

HEADER_PARAMS = {"vdd", "cwire", "rspread", "cspread"}


def pwl_points(line):
    values = [float(x) for x in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def rises(line, level):
    t, v = pwl_points(line)
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


STATE = {"vdd": 0.7, "vctrl": 0.3255, "ref_s": 0.0, "vbn": 0.31, "xpfd.q1": 0.0, "xcp.dump": 0.33}

CASES = [
    (blockfit.DETECTOR_DECK, blockfit.detector_case, {}, "wrdata state.tsv all"),
    (blockfit.DETECTOR_DECK, blockfit.detector_case, {"state": STATE}, "wrdata detector.txt v(ref) v(fb) v(up) v(dn)"),
    (blockfit.HOLD_DECK, blockfit.hold_case, {}, "wrdata hold.txt i(Vm)"),
    (blockfit.FILTER_DECK, blockfit.filter_case, {}, "wrdata ac.txt yr yi"),
]


@pytest.mark.parametrize("deck, case, extra, table", CASES)
def test_each_deck_takes_exactly_the_parameters_its_include_sets(deck, case, extra, table):
    text = pumpchar.read_deck(deck)
    inc = case("/c/header.spice", "/c/cells.spice", VDD, **extra)
    assert inc.startswith(f"* Generated by akerin.blockfit.{case.__name__}\n")
    assert ".include /c/header.spice\n.include /c/cells.spice\n" in inc
    assert brace_names(text) == set(params_of(inc)) | {"vdd"}
    assert not brace_names(text) - set(params_of(inc)) - HEADER_PARAMS
    assert table in [ln.strip() for ln in text.splitlines()]


def test_detector_power_up_include_known_answer():
    p = params_of(blockfit.detector_case("h", "n", VDD))
    assert p["powerup"] == "1" and float(p["tmax"]) == 25e-12 and float(p["tramp"]) == 2e-9
    assert float(p["tstop"]) == pytest.approx(30e-9) and float(p["tstart"]) == pytest.approx(29e-9)
    lines = {ln.split()[0]: ln for ln in blockfit.detector_case("h", "n", VDD).splitlines() if ln.startswith("V")}
    assert lines["Vref"] == "Vref ref_s 0 0" and lines["Vfb"] == "Vfb fb_s 0 0"
    assert ".ic" not in blockfit.detector_case("h", "n", VDD)


def test_detector_include_known_answer():
    s = blockfit.schedule(VDD)
    inc = blockfit.detector_case("h", "n", VDD, STATE)
    p = params_of(inc)
    assert p["vmid"] == "0.3255" and float(p["tmax"]) == 5e-12 and p["powerup"] == "0"
    assert float(p["tstop"]) == pytest.approx(1e-9 + 7 * 1e-9, rel=1e-6)
    # code 3: the two low bits on
    assert (p["icp2"], p["icp1"], p["icp0"]) == ("0", "1", "1")
    # the power-up's state held at every node that no source drives
    ics = [ln for ln in inc.splitlines() if ln.startswith(".ic")]
    assert ics == [".ic v(vbn)=0.31", ".ic v(xcp.dump)=0.33", ".ic v(xpfd.q1)=0"]
    lines = {ln.split()[0]: ln for ln in inc.splitlines() if ln.startswith("V")}
    ref, fb = rises(lines["Vref"], VDD / 2), rises(lines["Vfb"], VDD / 2)
    assert ref == pytest.approx(s["ref"], abs=1e-15) and fb == pytest.approx(s["fb"], abs=1e-15)
    # fb late by 60 ps in cycles 3 and 4, early in 5 and 6
    assert (fb - ref) * 1e12 == pytest.approx([0, 0, 0, 60, 60, -60, -60], abs=1e-3)


def test_hold_include_steps_the_levels_in_order_from_vmid():
    s = blockfit.schedule(VDD)
    inc = blockfit.hold_case("h", "n", VDD)
    t, v = pwl_points(next(ln for ln in inc.splitlines() if ln.startswith("Vh ")))
    vm = blockfit.model.VMID_FRAC * VDD
    assert np.interp(s["hold"][0] - 1e-9, t, v) == pytest.approx(vm, abs=1e-4)
    mids = [np.interp(a + blockfit.HOLD_DWELL / 2, t, v) for a in s["hold"]]
    assert mids == pytest.approx(list(s["hold_levels"]), abs=1e-9)
    assert float(params_of(inc)["tstop"]) == pytest.approx(s["hold_stop"], rel=1e-6)
    assert float(params_of(inc)["tmax"]) == 20e-12


def test_filter_include_holds_vmid_only():
    assert params_of(blockfit.filter_case("h", "n", 0.665)) == {"vmid": "0.3092"}


@pytest.mark.parametrize("case", [blockfit.detector_case, blockfit.hold_case, blockfit.filter_case])
def test_include_refuses_a_supply_that_is_not_a_number(case):
    with pytest.raises(ValueError):
        case("h", "n", float("nan"))


@pytest.mark.parametrize("text", [
    "",                                                        # empty
    "* a comment first\n.include case.inc\n.end\n",            # no title line
    "Akerin title\n.end\n",                                    # no include
    "Akerin title\n.include case.inc\n.include case.inc\n",    # two includes
])
def test_a_garbled_deck_fails(tmp_path, text):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    with pytest.raises(spice.SimError):
        pumpchar.read_deck(path)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(spice.SimError, match="missing deck"):
        pumpchar.read_deck(tmp_path / "none.sp")


NETLIST = """.subckt akerin_bias vdd vss en
N1 a en vss vss nmos_lvt l=20n nfin=2
N2 a en vss vss nmos_lvt l=20n nfin=2
.ends akerin_bias
.subckt akerin_cp vdd vss up
N3 b up vdd vdd pmos_lvt l=20n nfin=3
.ends akerin_cp
"""


def corner(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "net.spice").write_text(NETLIST)
    for name, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "net.spice"),
                        ("VDD", VDD), ("RSPREAD", 1.0), ("CSPREAD", 1.0)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


def test_block_runs_read_the_cells_with_their_units_merged(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path)
    runs = {}

    def run(deck, name, inputs=None, **kw):
        runs[name] = inputs
        return tmp_path, ""
    tab, s = detector_table(30 * PS, 25 * PS, 40 * PS)
    tables = {"state.tsv": {"time": np.array([0.0, 1.0]), **{f"v({n})": np.array([0.1, 0.2]) for n in
                                                                ("vbn", "iu_cp", "xcp.vpb", "xcp.dump")}},
              "detector.txt": tab, "hold.txt": {"time": np.array([0.0]), "i(Vm)": np.array([0.0])},
              "iv.tsv": {"time": np.array([0.0]), "i(Vvc)": np.array([0.0])}}
    monkeypatch.setattr(blockfit.spice, "run", run)
    monkeypatch.setattr(blockfit.spice, "read_table", lambda path, names=None: tables[pathlib.Path(path).name])
    monkeypatch.setattr(pumpchar, "currents", lambda tab, w, levels: (levels, levels))
    blockfit.run_blocks()
    pumpchar.iv(code=3)
    assert sorted(runs) == ["blockfit_detector", "blockfit_detector_powerup", "blockfit_hold", "pumpchar_code3"]
    for name, inputs in runs.items():
        cells = inputs["cells.spice"]
        assert "N1 a en vss vss nmos_lvt l=20n nfin=2 m=2" in cells and "N2 " not in cells, name
        assert ".include cells.spice" in inputs["case.inc"].splitlines(), name
    # the clocked run starts from the power-up's last row
    assert ".ic v(vbn)=0.2" in runs["blockfit_detector"]["case.inc"].splitlines()


def test_detector_fit_tightens_tolerances_in_the_powerup_only():
    lines = [ln.strip() for ln in blockfit.DETECTOR_DECK.read_text().splitlines()]
    start, other, end = lines.index("if powerup eq 1"), lines.index("else"), lines.index("end")
    powerup, clocked = lines[start:other], lines[other:end]
    assert "option reltol=1e-4 chgtol=1e-16" in powerup
    assert powerup.index("option reltol=1e-4 chgtol=1e-16") < next(
        i for i, ln in enumerate(powerup) if ln.startswith("tran "))
    assert not any("reltol" in ln or "chgtol" in ln for ln in clocked)
    assert not any("reltol" in ln or "chgtol" in ln for ln in lines if ln.startswith(".option"))
