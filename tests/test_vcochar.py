"""Known-answer tests of the VCO bench's figures (benches/vco.py figures()) and of the tuning table
text (akerin.vcochar): synthetic tables with f = c_b (vctrl + V0), tight enough to catch a factor of
2, a swapped band or a swapped sign; the worst pickers see unequal values in both orders; missing or
garbled input must raise."""

import importlib.util
import pathlib

import numpy as np
import pytest

from akerin import vcochar

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
vco_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(vco_bench)

VDD = 0.7
V0 = 0.15
C = np.array([4.0, 4.6, 5.3, 6.1, 7.0, 8.1, 9.3, 10.7])   # GHz/V, bands 0..7


def table(c=C, levels=None, vmid=0.3255, flip=False):
    v = vcochar.default_levels(VDD) if levels is None else np.asarray(levels)
    f = np.outer(c, v + V0)
    if flip:  # a falling characteristic: max and min are no longer at the ends the code might assume
        f = np.outer(c, 1.0 - v)
    return {"vctrl": v, "f_ghz": f, "p_mw": np.full_like(f, 0.2), "bands": list(range(len(c))),
            "vdd": VDD, "vmid": vmid}


def figs(tab):
    out = {}
    for k, v in vco_bench.figures(tab):
        out.setdefault(k, []).append(v)
    return out


def test_known_answers():
    r = figs(table())
    assert r["f_low_ghz"] == [pytest.approx(4.0 * 0.35)]
    assert r["f_high_ghz"] == [pytest.approx(10.7 * 0.60)]
    # overlap of bands k, k+1: fmax(k) at 0.45 V, fmin(k+1) at 0.20 V
    want = [100 * (C[k] * 0.60 - C[k + 1] * 0.35) / (C[k + 1] * 0.35) for k in range(7)]
    assert r["overlap_pct"] == pytest.approx(want)
    assert r["kvco_ghz_per_v"] == pytest.approx(list(C), rel=1e-9)
    assert r["tune_up_pct"] == pytest.approx([100 * (0.60 / 0.4755 - 1)] * 8)
    assert r["tune_dn_pct"] == pytest.approx([100 * (1 - 0.35 / 0.4755)] * 8)
    assert r["step_pct"] == pytest.approx([100 * (C[k + 1] / C[k] - 1) for k in range(7)])
    assert r["f_vmid_b7_ghz"] == [pytest.approx(10.7 * 0.4755)]


def test_worst_picks_both_orders():
    # a falling curve: fmax of band k is at 0.20 V and fmin of band k+1 at 0.45 V
    r = figs(table(flip=True))
    want = [100 * (C[k] * 0.80 - C[k + 1] * 0.55) / (C[k + 1] * 0.55) for k in range(7)]
    assert r["overlap_pct"] == pytest.approx(want)
    # the DR-2 margin takes the larger adjacent step, whichever side it is on
    c_up = np.array([4, 5, 5.5, 6, 7, 8, 9, 10.0])
    c_dn = np.array([4, 4.4, 5.5, 6, 7, 8, 9, 10.0])
    m_up = figs(table(c_up))["dr2_margin_pct"][1]
    m_dn = figs(table(c_dn))["dr2_margin_pct"][1]
    tune = min(100 * (0.60 / 0.4755 - 1), 100 * (1 - 0.35 / 0.4755))
    assert m_up == pytest.approx(tune - (25.0 / 2 + 100 / 64 + 2))
    assert m_dn == pytest.approx(tune - (25.0 / 2 + 100 / 64 + 2))


def test_vmid_outside_table_raises():
    with pytest.raises(ValueError):
        vco_bench.figures(table(levels=[0.25, 0.30, 0.35, 0.40]))


def test_table_text_round_trip(tmp_path):
    tab = table()
    tab["loads"] = ["prescaler", "selector"]
    p = tmp_path / "tuning.txt"
    vcochar.write_table(p, tab)
    back = vcochar.read_tuning(p)
    assert back["vmid"] == pytest.approx(0.3255)
    assert back["f_ghz"] == pytest.approx(tab["f_ghz"], abs=1e-4)


@pytest.mark.parametrize("text", [
    "",
    "band 0.1 0.2\n0 1 2\n",                                       # no header
    "# vdd = 0.700 V, vmid = 0.3255 V\nband 0.1 0.2\n0 1\n",        # ragged
    "# vdd = 0.700 V, vmid = x V\nband 0.1 0.2\n0 1 2\n",           # garbled
])
def test_garbled_table_raises(tmp_path, text):
    p = tmp_path / "t.txt"
    p.write_text(text)
    with pytest.raises(ValueError):
        vcochar.read_tuning(p)


def test_missing_table_raises(tmp_path):
    with pytest.raises(OSError):
        vcochar.read_tuning(tmp_path / "none.txt")


def test_schedule_order_and_windows():
    lv = vcochar.default_levels(VDD)
    steps, t_end = vcochar.schedule(lv)
    assert len(steps) == 24
    # levels outermost, bands snaking: 0..7 at 0.20 V, 7..0 at vmid, 0..7 at 0.45 V
    assert [s[1] for s in steps] == [0] * 8 + [1] * 8 + [2] * 8
    assert [s[0] for s in steps] == list(range(8)) + list(range(7, -1, -1)) + list(range(8))
    for b, i, t0, m0, m1 in steps:
        assert t0 <= m0 < m1 <= t_end
        assert m1 - m0 == pytest.approx(vcochar.window_s(b, lv[i]))
    assert all(steps[k][4] == pytest.approx(steps[k + 1][2], abs=1e-15) for k in range(len(steps) - 1))
    assert steps[0][2] == pytest.approx(vcochar.START_S) and steps[0][3] == steps[0][2]


def test_schedule_switches_to_neighbours_and_steps_vctrl_twice():
    lv = vcochar.default_levels(VDD)
    steps, t_end = vcochar.schedule(lv)
    vctrl_steps = band_switches = 0
    for prev, step in zip(steps, steps[1:]):
        settle = step[3] - step[2]
        if step[1] != prev[1]:
            # a vctrl step keeps the band and waits SETTLE_S (both steps are upwards)
            vctrl_steps += 1
            assert step[0] == prev[0] and step[1] == prev[1] + 1
            assert settle == pytest.approx(vcochar.SETTLE_S)
        else:
            # a band switch is to a neighbour at constant vctrl and waits BAND_SETTLE_S
            band_switches += 1
            assert abs(step[0] - prev[0]) == 1
            assert settle == pytest.approx(vcochar.BAND_SETTLE_S)
    assert (vctrl_steps, band_switches) == (2, 21)
    windows = sum(vcochar.window_s(b, lv[i]) for b in range(8) for i in range(3))
    want = vcochar.START_S + 2 * vcochar.SETTLE_S + 21 * vcochar.BAND_SETTLE_S + windows
    assert t_end == pytest.approx(want)


def test_schedule_with_a_band_list():
    # neighbours are by position in the band list
    steps, t_end = vcochar.schedule([0.20, 0.30, 0.45], bands=[2, 5, 6])
    assert [(s[0], s[1]) for s in steps] == [(2, 0), (5, 0), (6, 0), (6, 1), (5, 1), (2, 1),
                                             (2, 2), (5, 2), (6, 2)]
    settles = [s[3] - s[2] for s in steps]
    bs, vs = vcochar.BAND_SETTLE_S, vcochar.SETTLE_S
    assert settles == pytest.approx([0.0, bs, bs, vs, bs, bs, vs, bs, bs])
    assert t_end == pytest.approx(steps[-1][4])


def test_windows_shrink_with_the_lower_bound():
    # 0.20 V: WINDOW_PERIODS periods of the band's bound; at 0.45 V the bound is 1 + slope * 0.25 higher
    assert vcochar.window_s(3) == pytest.approx(vcochar.WINDOW_PERIODS / (vcochar.F_SLOW_GHZ[3] * 1e9))
    ratio = vcochar.window_s(3) / vcochar.window_s(3, 0.45)
    assert ratio == pytest.approx(1 + vcochar.TUNE_SLOPE_PER_V * 0.25)
    assert 1.3 < 1 + vcochar.TUNE_SLOPE_PER_V * 0.25 < 1.6
    assert vcochar.window_s(3, 0.15) == pytest.approx(vcochar.window_s(3))
    assert vcochar.window_s(3, 0.45) < vcochar.window_s(3, 0.3255) < vcochar.window_s(3, 0.20)
    assert vcochar.window_s(7) < vcochar.window_s(0)


def test_default_levels_are_the_coarse_table():
    assert list(vcochar.default_levels(VDD)) == pytest.approx([0.20, 0.3255, 0.45])


def test_settle_drift():
    # a ring whose period shrinks from 103 to 100 ps inside the window
    edges = np.array([0.0, 103e-12, 205e-12, 305e-12])
    assert vcochar.settle_drift(edges, -1e-12, 400e-12) == pytest.approx(0.03)
    # the other way round: growing
    edges = np.array([0.0, 100e-12, 202e-12, 305e-12])
    assert vcochar.settle_drift(edges, -1e-12, 400e-12) == pytest.approx(1 - 100 / 103)
    # only the window's edges count
    assert vcochar.settle_drift(edges, 50e-12, 400e-12) == pytest.approx(1 - 102 / 103)
    with pytest.raises(vcochar.spice.SimError):
        vcochar.settle_drift(np.array([0.0, 100e-12, 200e-12]), 50e-12, 350e-12)


def test_kvco_from_the_parabola():
    # f = a v^2 + b v + c through the coarse levels: the slope at vmid is exact
    lv = vcochar.default_levels(VDD)
    a, b, c = 30.0, -5.0, 1.0
    f = np.outer(np.linspace(1, 2, 8), a * lv ** 2 + b * lv + c)
    tab = {"vctrl": lv, "f_ghz": f, "p_mw": np.full_like(f, 1.0), "bands": list(range(8)), "vdd": VDD,
           "vmid": 0.33}
    k = figs(tab)["kvco_ghz_per_v"]
    assert k == pytest.approx(list(np.linspace(1, 2, 8) * (2 * a * 0.33 + b)), rel=1e-9)
    # a falling band gives a negative slope, not its magnitude
    tab["f_ghz"] = np.outer(np.ones(8), 3.0 - 2.0 * lv)
    assert figs(tab)["kvco_ghz_per_v"] == pytest.approx([-2.0] * 8)


# --- one band's margin from a partial table (make band-margin-seeded) ---------------------------

def partial(c, bands, vmid=0.3255):
    tab = table(np.asarray(c, dtype=float), vmid=vmid)
    tab["bands"] = list(bands)
    return tab


def test_band_margin_matches_the_full_table():
    print("band 7 from a table of bands 6 and 7 against the full table's figure")
    full = figs(table())["dr2_margin_pct"]
    margin, up, dn, step = vco_bench.dr2_margin(partial(C[6:], (6, 7)), 7)
    assert margin == pytest.approx(full[7])
    assert up == pytest.approx(100 * (0.60 / 0.4755 - 1)) and dn == pytest.approx(100 * (1 - 0.35 / 0.4755))
    assert step == pytest.approx(100 * (C[7] / C[6] - 1))
    # a middle band takes the larger of its two steps, whichever side it is on
    for c in ([8.0, 9.3, 10.7], [8.6, 9.3, 10.0]):
        m, _, _, s = vco_bench.dr2_margin(partial(c, (5, 6, 7)), 6)
        assert s == pytest.approx(100 * max(c[2] / c[1] - 1, c[1] / c[0] - 1))
        assert m == pytest.approx(min(up, dn) - (s / 2 + 100 / 64 + 2))


def test_band_margin_without_a_neighbour_raises():
    with pytest.raises(ValueError, match="no band"):
        vco_bench.dr2_margin(partial(C[7:], (7,)), 7)
    with pytest.raises(ValueError, match="no band"):
        vco_bench.dr2_margin(partial(C[5:7], (5, 6)), 6)


def test_slow_lengthens_every_window_by_its_factor():
    print("seeded tables: windows 1.5 times longer")
    lv = vcochar.default_levels(VDD)
    steps, _ = vcochar.schedule(lv, bands=[6, 7])
    longer, _ = vcochar.schedule(lv, bands=[6, 7], slow=1.5)
    for (b, i, _, m0, m1), (b2, i2, _, n0, n1) in zip(steps, longer):
        assert (b, i) == (b2, i2)
        assert n1 - n0 == pytest.approx(1.5 * (m1 - m0))
        assert n0 - longer[0][2] >= m0 - steps[0][2]


# --- the seeded run with a failed seed (make band-margin-seeded) ---------------------------------

def test_seeded_run_fails_a_seed_without_a_table(monkeypatch, capsys, tmp_path):
    print("one seed's table fails: the others are printed, no figure, exit 1")
    tabs = {5000: partial([9.3, 11.9], (6, 7)), 5002: partial([8.0, 10.7], (6, 7))}

    def measure(name, netlist, **kw):
        seed = int(name[len("vcochar-seed"):])
        if seed == 5001:
            raise vco_bench.spice.SimError("the ring was still moving inside a window")
        return dict(tabs[seed], run=f"run{seed}")

    monkeypatch.setattr(vco_bench.spice, "corner_files", lambda: ("hdr", __file__))
    monkeypatch.setattr(vco_bench.spice, "workdir", lambda name: tmp_path)
    monkeypatch.setattr(vco_bench.vcochar, "measure", measure)
    monkeypatch.setattr(vco_bench.pumpchar, "with_mismatch", lambda text, rng: ("N1 d g s b nmos\n", 1))
    assert vco_bench.main_seeded(3) == 1
    out = capsys.readouterr().out
    assert "# seed 5000: margin" in out and "# seed 5002: margin" in out
    assert "# seed 5001: table failed: the ring was still moving" in out
    assert "dr2_margin_seeded_pct =" not in out


def test_seeded_run_prints_the_worst_of_unequal_seeds(monkeypatch, capsys, tmp_path):
    print("every seed measured: the worst margin is printed, whichever seed holds it")
    for order in ((8.0, 10.7, 9.3, 10.0), (9.3, 10.0, 8.0, 10.7)):
        tabs = {5000: partial(order[:2], (6, 7)), 5001: partial(order[2:], (6, 7))}
        want = min(vco_bench.dr2_margin(tabs[s], 7)[0] for s in tabs)
        monkeypatch.setattr(vco_bench.spice, "corner_files", lambda: ("hdr", __file__))
        monkeypatch.setattr(vco_bench.spice, "workdir", lambda name: tmp_path)
        monkeypatch.setattr(vco_bench.vcochar, "measure",
                            lambda name, netlist, **kw: dict(tabs[int(name[12:])], run="r"))
        monkeypatch.setattr(vco_bench.pumpchar, "with_mismatch", lambda text, rng: ("N1 d g s b nmos\n", 1))
        rc = vco_bench.main_seeded(2)
        out = capsys.readouterr().out
        line = [x for x in out.splitlines() if x.startswith("dr2_margin_seeded_pct =")]
        assert len(line) == 1 and float(line[0].split("=")[1]) == pytest.approx(want, abs=1e-4)
        assert rc == (0 if want >= 0 else 1)



# --- the windows against the slowest cases' tables -------------------------------------------------

SLOWEST = ROOT / "tests" / "cases" / "vco_tuning_slowest.txt"
# the bounds taken from the five corners alone, whose windows stopped the table at ff_cold with R and C x1.2
CORNER_F_SLOW_GHZ = (1.17, 1.31, 1.51, 1.76, 2.13, 2.65, 3.46, 4.55)


def case_tables(path, tmp_path):
    """name -> tuning table of each case in a file of cases."""
    blocks, name = {}, None
    for line in path.read_text().splitlines():
        if line.startswith("case "):
            name = line[5:].split(":")[0]
            blocks[name] = []
        elif name is not None:
            blocks[name].append(line)
    if not blocks:
        raise ValueError(f"{path} holds no case")
    out = {}
    for name, lines in blocks.items():
        p = tmp_path / f"{name}.txt"
        p.write_text("\n".join(lines) + "\n")
        out[name] = vcochar.read_tuning(p)
    return out


def short_windows(tab, phases=64):
    """(band, level index) of the windows in which settle_drift refuses a ring at the table's frequency
    at some phase of its edges."""
    short = set()
    for b, i, _, m0, m1 in vcochar.schedule(tab["vctrl"], tab["bands"])[0]:
        period = 1e-9 / tab["f_ghz"][tab["bands"].index(b), i]
        for k in range(phases):
            edges = m0 + period * (k / phases + np.arange(-1, (m1 - m0) / period + 2))
            try:
                vcochar.settle_drift(edges, m0, m1)
            except vcochar.spice.SimError:
                short.add((b, i))
                break
    return short


def test_windows_hold_the_slowest_cases(tmp_path):
    print("every window holds three ring edges at any phase in the slowest cases")
    tabs = case_tables(SLOWEST, tmp_path)
    assert sorted(tabs) == ["ff_cold_rc_high", "ff_hot_rc_high"]
    for name, tab in tabs.items():
        assert short_windows(tab) == set(), name

    # the least margin: band 4 at 0.20 V at ff_cold with R and C x1.2, 2.0330 GHz over its 1.93 GHz bound
    tab = tabs["ff_cold_rc_high"]
    ratio = np.array([[tab["f_ghz"][b, i] * 1e9 * vcochar.window_s(b, v) / vcochar.WINDOW_PERIODS
                       for i, v in enumerate(tab["vctrl"])] for b in tab["bands"]])
    assert np.unravel_index(np.argmin(ratio), ratio.shape) == (4, 0)
    assert ratio.min() == pytest.approx(2.0330 / 1.93, rel=1e-6)


def test_corner_bounds_leave_short_windows_at_the_crossing(tmp_path, monkeypatch):
    print("the five corners' bounds: windows too short in the upper bands with ff devices and R and C x1.2")
    tabs = case_tables(SLOWEST, tmp_path)
    monkeypatch.setattr(vcochar, "F_SLOW_GHZ", CORNER_F_SLOW_GHZ)
    assert short_windows(tabs["ff_cold_rc_high"]) == {(4, 0), (5, 0), (6, 0), (7, 0)}
    assert short_windows(tabs["ff_hot_rc_high"]) == {(5, 0), (6, 0), (7, 0), (6, 1), (7, 1)}
    # half the bound is twice the window, which holds every band
    monkeypatch.setattr(vcochar, "F_SLOW_GHZ", tuple(f / 2 for f in CORNER_F_SLOW_GHZ))
    assert all(short_windows(tab) == set() for tab in tabs.values())


@pytest.mark.parametrize("text, error", [
    ("# no case here\n", ValueError),
    ("case x: cmd\n# vdd = 0.735 V, vmid = 0.3464 V\nband 0.2 0.45\n0 1.2\n", ValueError),
    ("case x: cmd\n# vdd = 0.735 V, vmid = 0.3464 V\nband 0.2 0.45\n0 1.2 two\n", ValueError),
])
def test_garbled_case_file_raises(tmp_path, text, error):
    p = tmp_path / "cases.txt"
    p.write_text(text)
    with pytest.raises(error):
        case_tables(p, tmp_path)


def test_missing_case_file_raises(tmp_path):
    with pytest.raises(OSError):
        case_tables(tmp_path / "none.txt", tmp_path)
