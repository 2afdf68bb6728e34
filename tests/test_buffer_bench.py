"""Tests of the buffer bench's mismatch draw, run set-up and duty"""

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
.subckt akerin_bias vdd vss a y
Nb1 y a vss vss nmos_lvt l=40n nfin=1
.ends akerin_bias

.subckt akerin_vco vdd vss a y
Nn y a vss vss nmos_lvt l=20n nfin=1
Np y a vdd vdd pmos_lvt l=20n nfin=1
Cw y vss {cwire}
.ends akerin_vco
.subckt akerin_selector vdd vss a y
Ns y a vss vss nmos_lvt l=20n nfin=1
.ends akerin_selector
.subckt akerin_outbuf vdd vss a y
No y a vss vss nmos_lvt l=20n nfin=1
.ends akerin_outbuf
"""


def shifts(text):
    return [float(m) for m in re.findall(r"delvtrand=(\S+)", text)]


# --- mismatch draw ----------------------------------------------------------------------------

def test_every_transistor_of_the_seeded_cells_and_nothing_else():
    print("seeding the ring, selector and buffer only")
    out, n = buf.with_mismatch(NET, np.random.default_rng(1))
    assert n == 4 and len(shifts(out)) == 4
    assert "Nb1 y a vss vss nmos_lvt l=40n nfin=1\n" in out
    assert "Cw y vss {cwire}\n" in out and ".subckt akerin_vco vdd vss a y\n" in out
    assert out.count(".ends") == 4 and out.startswith("* cells\n")


def test_seeded_draw_repeats_and_differs_between_seeds():
    a, _ = buf.with_mismatch(NET, np.random.default_rng(7))
    b, _ = buf.with_mismatch(NET, np.random.default_rng(7))
    c, _ = buf.with_mismatch(NET, np.random.default_rng(8))
    assert a == b and a != c


def test_spread_is_the_stated_sigma():
    big = ".subckt akerin_vco vdd vss\n" + "".join(
        f"Nn{k} d g vss vss nmos_lvt l=20n nfin=1\n" for k in range(4000)) + ".ends akerin_vco\n"
    out, n = buf.with_mismatch(big, np.random.default_rng(3), cells=("akerin_vco",))
    s = np.array(shifts(out))
    assert n == 4000 and s.size == 4000
    assert np.std(s) == pytest.approx(0.012, rel=0.05)
    assert abs(np.mean(s)) < 0.001


def test_missing_cell_or_unfinished_netlist_raises():
    print("a netlist without the buffer, and one without .ends, must fail")
    with pytest.raises(SimError):
        buf.with_mismatch(NET.replace("akerin_outbuf", "other"), np.random.default_rng(1))
    with pytest.raises(SimError):
        buf.with_mismatch(NET.rsplit(".ends", 1)[0], np.random.default_rng(1))
    with pytest.raises(SimError):
        buf.with_mismatch(".subckt akerin_vco\nNn d g s b nmos_lvt\n+ l=20n nfin=1\n.ends akerin_vco\n",
                          np.random.default_rng(1), cells=("akerin_vco",))


# --- run set-up -------------------------------------------------------------------------------

def test_held_nodes_leave_out_the_driven_and_the_free_ones():
    start = {"vdd": 0.7, "vcs": 0.3, "ck": 0.1, "xvco.g": 0.25, "xvco.r1": 0.4, "xsel.gv": 0.7}
    ics = buf.held_ics(start, lambda n: n not in buf.CHAIN_NODES)
    assert "v(ck)=0.1" in ics and "v(xvco.r1)=0.4" in ics and "v(xsel.gv)=0.7" in ics
    assert "vdd" not in ics and "vcs" not in ics and "xvco.g" not in ics


def test_first_guesses_name_the_solved_nodes_with_their_start_values():
    start = {"vcs": 0.3, "xvco.g": 0.25, "xvco.vr": 0.377795711, "ck": 0.1}
    lines = buf.first_guesses(start, ("xvco.g", "xvco.vr", "vcs")).splitlines()
    assert lines == [".nodeset v(xvco.g)=0.25", ".nodeset v(xvco.vr)=0.377795711"]


def test_first_guess_of_a_node_the_start_lacks_raises():
    with pytest.raises(SimError, match="xvco.pd"):
        buf.first_guesses({"xvco.g": 0.25}, ("xvco.g", "xvco.pd"))


def test_seed_case_carries_its_guesses_after_the_held_nodes():
    start = {node: 0.1 * k for k, node in enumerate(buf.CHAIN_NODES + ("xsel.gv", "ck"))}
    hold = lambda n: n not in buf.CHAIN_NODES and n not in buf.CONTROL_NODES
    text = buf.case("h.spice", "n.spice", 0.7, "seed", 5, 0.38, 1e-9, 0.2e-9, start, hold, buf.CHAIN_NODES)
    assert ".ic v(xsel.gv)=" in text and ".ic v(xvco.g)" not in text
    assert f".nodeset v(xvco.g)={start['xvco.g']:.9g}\n" in text
    # iu_b is the first node of the deck's ammeter Viu, so it gets none
    assert ".nodeset v(iu_b)" not in text and text.count(".nodeset") == len(buf.CHAIN_NODES) - 1
    assert ".nodeset" not in buf.case("h.spice", "n.spice", 0.7, "seed", 5, 0.38, 1e-9, 0.2e-9, start, hold)


def test_case_sets_the_band_bits_and_the_mode():
    text = buf.case("h.spice", "n.spice", 0.7, "seed", band=5, vctrl=0.38, t_stop=1e-9, t_save=0.2e-9)
    assert ".include h.spice\n.include n.spice\n" in text
    for name, value in (("b2", 0.7), ("b1", 0), ("b0", 0.7), ("vctrl", 0.38), ("rst0", 0.7), ("refhi", 0)):
        assert f".param {name}={value:.6g}\n" in text
    with pytest.raises(ValueError):
        buf.case("h.spice", "n.spice", 0.7, "other")


def test_every_corner_has_both_targets_and_an_unknown_one_fails():
    for corner in buf.OPERATING:
        op = buf.operating_point(corner)
        for band, vctrl in op.values():
            assert 0 <= band <= 7 and 0.20 <= vctrl <= 0.45
    with pytest.raises(SimError):
        buf.operating_point("ss_warm")


# --- duty ----------------------------------------------------------------------------------

VDD = 0.7


def clock(f, duties, t0, edge=10e-12, dt=0.1e-12):
    """A trapezoidal clock from t0, one period a duty, each high for duty x period between its
    mid-crossings."""
    tp = 1.0 / f
    pts = [(0.0, 0.0)]
    for k, duty in enumerate(duties):
        r = t0 + k * tp
        pts += [(r - edge / 2, 0.0), (r + edge / 2, VDD), (r + duty * tp - edge / 2, VDD),
                (r + duty * tp + edge / 2, 0.0)]
    t, v = np.array(pts).T
    fine = np.arange(0.0, t[-1] + tp / 2, dt)
    return fine, np.interp(fine, t, v)


@pytest.mark.parametrize("pair", [(0.45, 0.55), (0.55, 0.45)])
def test_known_duty_in_both_orders(pair):
    print(f"duties {pair} at 3.75 and 5.0 GHz")
    got = []
    for f, d in zip(buf.TARGETS_HZ, pair):
        t, v = clock(f, [d] * 4, 50e-12)
        got.append(buf.duty_in_window(t, v, VDD / 2, 40e-12, 50e-12 + 3.9 / f))
    assert got == pytest.approx([100 * d for d in pair], abs=0.02)


@pytest.mark.parametrize("duties, worst", [([49.0, 52.5, 50.2], 52.5), ([52.5, 49.0, 50.2], 52.5),
                                           ([47.4, 51.0], 47.4), ([51.0, 47.4], 47.4)])
def test_worst_is_the_farthest_from_fifty_in_either_order(duties, worst):
    assert buf.worst_duty(duties) == worst


def test_window_keeps_only_its_own_periods():
    print("two periods at 45% then three at 55%, each window read apart")
    f = 5.0e9
    t, v = clock(f, [0.45, 0.45, 0.55, 0.55, 0.55], 50e-12)
    assert buf.duty_in_window(t, v, VDD / 2, 40e-12, 50e-12 + 2.05 / f) == pytest.approx(45.0, abs=0.02)
    assert buf.duty_in_window(t, v, VDD / 2, 50e-12 + 1.95 / f, t[-1]) == pytest.approx(55.0, abs=0.02)


def test_flat_garbled_or_empty_input_raises():
    t, v = clock(5.0e9, [0.5] * 4, 50e-12)
    with pytest.raises(ValueError):
        buf.duty_in_window(t, np.zeros_like(v), VDD / 2, 0.0, t[-1])
    with pytest.raises(ValueError):
        buf.duty_in_window(t, v, VDD / 2, 0.5e-9, 0.5e-9)
    with pytest.raises(ValueError):
        buf.worst_duty([])
    with pytest.raises(ValueError):
        buf.worst_duty([50.0, np.nan])
    v[len(v) // 2] = np.nan
    with pytest.raises(ValueError):
        buf.duty_in_window(t, v, VDD / 2, 0.0, t[-1])


def test_missing_pin_table_raises(tmp_path):
    with pytest.raises(SimError):
        buf.spice.read_table(tmp_path / "pin.tsv", buf.COLUMNS)
    (tmp_path / "pin.tsv").write_text("time v(out) v(ck)\n0 0.1 0.2\n1e-12 0.1 x\n")
    with pytest.raises(SimError):
        buf.spice.read_table(tmp_path / "pin.tsv", buf.COLUMNS)


def _control(text):
    """The let lines of the case's .control block."""
    block = text.split(".control\n")[1].split(".endc")[0]
    return dict(ln.removeprefix("let ").split(" = ") for ln in block.splitlines())


def test_only_a_seed_run_stops_after_one_period():
    seed = buf.case("h.spice", "n.spice", 0.7, "seed", band=5, vctrl=0.38, t_stop=1e-9, t_save=0.2e-9)
    assert _control(seed) == {"tfirst": "2e-10", "vhalf": "0.35"}
    nominal = buf.case("h.spice", "n.spice", 0.66, "nominal", band=5, vctrl=0.38, t_stop=1.8e-9, t_save=1e-9)
    assert _control(nominal) == {"tfirst": "0", "vhalf": "0.33"}
    assert buf.POWERUP_OPTIONS not in seed and buf.POWERUP_OPTIONS not in nominal


def test_powerup_takes_the_long_step_options():
    text = buf.case("h.spice", "n.spice", 0.7, "powerup", band=4, vctrl=0.32)
    assert buf.POWERUP_OPTIONS in text
    assert _control(text)["tfirst"] == "0"
    assert float(re.search(r"\.param tmax=(\S+)", text).group(1)) == pytest.approx(buf.POWERUP_STEP_S)


def test_deck_stops_a_seed_at_the_second_rise_and_keeps_nodes_otherwise():
    deck = buf.DECK.read_text()
    seed, other = deck.split("if tfirst > 0")[1].split("\nelse\n")
    stops = [ln.strip() for ln in seed.splitlines() if ln.strip().startswith("stop")]
    assert stops == ["stop when time > $&tfirst when v(out) < $&vhalf", "stop when v(out) > $&vhalf",
                     "stop when v(out) < $&vhalf", "stop when v(out) > $&vhalf"]
    assert "write nodes.raw" not in seed and "write nodes.raw" in other
