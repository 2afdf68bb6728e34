"""Wire-load and crossings reports: reading runs, worst and margin."""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings as cx  # noqa: E402
import runsets as rs  # noqa: E402
import wireload as wl  # noqa: E402

CASES = ROOT / "tests" / "cases"
VCO_LOW = {"name": "vco_low", "figure": "vco.f_low_ghz", "max": 3.75, "unit": "GHz"}
VCO_HIGH = {"name": "vco_high", "figure": "vco.f_high_ghz", "min": 5.0, "unit": "GHz"}
OVERLAP = {"name": "band_overlap", "figure": "vco.overlap_pct", "min": 8, "unit": "%"}
BANDWIDTH = {"name": "bandwidth", "figure": "model.bw_mhz", "min": 4, "max": 16, "unit": "MHz"}
LOGIC = {"name": "logic_bench", "figure": "logic.failures", "max": 0, "corners": ["tt"]}
CONFIG = rs.Config(["tt", "ss_hot"], [VCO_LOW, VCO_HIGH, OVERLAP, LOGIC], {})
HOLD_ROWS = [{"name": "hold_settle", "figure": "hold.error_mv", "max": 10, "unit": "mV"},
             {"name": "hold_settle_vdd", "figure": "hold.error_vdd_mv", "max": 10, "unit": "mV"},
             {"name": "hold_tt", "figure": "hold.error_mv", "max": 1, "unit": "mV", "corners": ["tt"]}]


def sets(tmp_path):
    shutil.copytree(CASES / "wireload", tmp_path / "wireload")
    return {"0.15": tmp_path / "wireload" / "s015", "0.3": tmp_path / "wireload" / "s03"}


def run_report(roots, allow_dirty=False):
    return wl.report(CONFIG, ["vco"], ["tt", "ss_hot"], roots, allow_dirty)


def row_of(text, name, column=0):
    """The cells of the first table line whose cell in column is name."""
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) > column and cells[column] == name:
            return cells
    raise AssertionError(f"no row {name}")


def log_of(root, corner):
    return next((root / f"vco-{corner}").rglob("command.log"))


def test_margin_sign():
    print("margin: a min row and a max row, met and missed")
    assert rs.margin(VCO_HIGH, 5.3) == pytest.approx(0.3)
    assert rs.margin(VCO_HIGH, 4.8) == pytest.approx(-0.2)
    assert rs.margin(VCO_LOW, 3.5) == pytest.approx(0.25)
    assert rs.margin(VCO_LOW, 3.8) == pytest.approx(-0.05)
    assert rs.margin(BANDWIDTH, 15.5) == pytest.approx(0.5)
    assert rs.margin(BANDWIDTH, 4.25) == pytest.approx(0.25)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    print(f"worst: values in order {order}")
    assert rs.worst(VCO_HIGH, [("tt", 5.4), ("ss_hot", 5.2)][::order])[:2] == ("ss_hot", 5.2)
    assert rs.worst(VCO_LOW, [("tt", 3.5), ("ss_hot", 3.6)][::order])[:2] == ("ss_hot", 3.6)
    assert rs.worst(BANDWIDTH, [("tt", 5.0), ("ff_hot", 15.5)][::order])[:2] == ("ff_hot", 15.5)


def test_report_known_answers(tmp_path):
    print("wireload: two corners, two loads, the worst corner swapped between loads")
    text, failed, problems = run_report(sets(tmp_path))
    assert problems == [] and not failed
    assert row_of(text, "vco_high")[4:] == ["5.2", "ss_hot", "+0.2", "5.1", "tt", "+0.1", "-0.1"]
    assert row_of(text, "vco_low")[4:] == ["3.6", "ss_hot", "+0.15", "3.8", "tt", "-0.05", "-0.2"]
    assert row_of(text, "band_overlap")[4:] == ["9.5", "tt", "+1.5", "8.5", "ss_hot", "+0.5", "-1"]
    assert row_of(text, "logic_bench")[4] == "no corners: not applicable"
    assert "ring at vmid, band 0 | GHz | 0.15 fF | 2.2 | 1.6 | K = 1.375" in text
    assert "ring at vmid, band 0 | GHz | 0.3 fF | 2 | 1.5 | K = 1.333" in text
    assert "Kvco at vmid, band 7 | GHz/V | 0.15 fF | 9.6 | 7.2 | 9.6" in text
    assert "tuning margin, worst band | % | 0.3 fF | 5 | 3 | 3" in text
    assert "The rows that fail at 0.3 fF are vco_low," in text
    assert "from commit 1111111111111111111111111111111111111111," in text


def test_garbled_line_fails():
    print("parse: a garbled line and a figure with no source line")
    good = "# f_high_ghz: schematic\nf_high_ghz = 5.1\n"
    assert rs.parse_log(good) == ({"f_high_ghz": [(5.1, "schematic")]}, None)
    with pytest.raises(rs.ReportError, match="line 2"):
        rs.parse_log("# f_high_ghz: schematic\nf_high_ghz = 5.1 GHz\n")
    with pytest.raises(rs.ReportError, match="no '# f_high_ghz: source'"):
        rs.parse_log("# f_low_ghz: schematic\nf_high_ghz = 5.1\n")
    with pytest.raises(rs.ReportError, match="neither a comment nor a figure"):
        rs.parse_log(good + "band   0.2000   0.3255\n")


def test_garbled_run_refuses_the_report(tmp_path):
    roots = sets(tmp_path)
    with log_of(roots["0.3"], "tt").open("a") as f:
        f.write("f_high_ghz 5.1\n")
    text, _, problems = run_report(roots)
    assert text is None and any("neither a comment nor a figure" in p for p in problems)


def test_missing_folder_fails(tmp_path):
    roots = sets(tmp_path)
    shutil.rmtree(roots["0.3"] / "vco-ss_hot")
    text, _, problems = run_report(roots)
    assert text is None and any("no run of vco at ss_hot" in p for p in problems)


def test_missing_figure_fails(tmp_path):
    roots = sets(tmp_path)
    log = log_of(roots["0.15"], "ss_hot")
    lines = log.read_text().splitlines()
    log.write_text("\n".join(x for x in lines if "f_high_ghz" not in x) + "\n")
    text, _, problems = run_report(roots)
    assert text is None and any("holds no vco.f_high_ghz for row vco_high" in p for p in problems)


def test_wrong_load_refused(tmp_path):
    roots = sets(tmp_path)
    header = log_of(roots["0.3"], "tt").with_name("header.spice")
    header.write_text(header.read_text().replace("cwire=0.3f", "cwire=0.15f"))
    text, _, problems = run_report(roots)
    assert text is None and any("cwire = 0.15f, not 0.3f" in p for p in problems)


def stamp(root, key, value):
    for path in root.glob("*/run.txt"):
        lines = [f"{key} {value}" if x.startswith(key + " ") else x for x in path.read_text().splitlines()]
        path.write_text("\n".join(lines) + "\n")
        return


def test_different_commits_refuse(tmp_path):
    print("commit: the 0.3 fF set from another commit")
    roots = sets(tmp_path)
    for path in roots["0.3"].glob("*/run.txt"):
        path.write_text(path.read_text().replace("1" * 40, "2" * 40))
    text, _, problems = run_report(roots)
    assert text is None and any("different commits" in p for p in problems)


def test_one_set_from_two_commits_refuses(tmp_path):
    roots = sets(tmp_path)
    stamp(roots["0.15"], "commit", "3" * 40)
    text, _, problems = run_report(roots)
    assert text is None and any("come from commits" in p for p in problems)


def test_dirty_set_refused_unless_allowed(tmp_path):
    roots = sets(tmp_path)
    stamp(roots["0.3"], "dirty", "yes")
    text, _, problems = run_report(roots)
    assert text is None and any("dirty" in p for p in problems)
    text, _, problems = run_report(roots, allow_dirty=True)
    assert problems == [] and "(dirty)" in text


def test_failed_run_is_recorded(tmp_path):
    print("wireload: a run that stopped gives 'run failed' and a failing exit")
    roots = sets(tmp_path)
    log = log_of(roots["0.3"], "tt")
    log.write_text(log.read_text() + "vco bench failed: 0.2 V is outside the table\n")
    text, failed, problems = run_report(roots)
    assert problems == [] and failed
    assert row_of(text, "vco_high")[7:9] == ["run failed", "tt"]
    assert "vco at tt (0.3 fF): vco bench failed: 0.2 V is outside the table" in text


def test_stopped_command_seen_by_signoff(tmp_path):
    roots = sets(tmp_path)
    log = log_of(roots["0.3"], "ss_hot")
    log.write_text(log.read_text() + "Fatal: ngspice aborted\n")
    (roots["0.3"] / "vco-ss_hot" / "sim.out").write_text(
        "vco ss_hot cwire=0.3f: the command of bench vco exited with 1: Fatal: ngspice aborted; see x/command.log\n")
    text, failed, problems = run_report(roots)
    assert problems == [] and failed and row_of(text, "vco_low")[7:9] == ["run failed", "ss_hot"]


def git(path, *args):
    subprocess.run(["git", "-C", str(path), "-c", "user.name=test", "-c", "user.email=test@localhost", *args],
                   check=True, capture_output=True)


def test_base_folder_commit(tmp_path):
    print("commit: a base folder takes its tree's HEAD and is refused when older")
    tree = tmp_path / "tree"
    (tree / "spec" / "vco" / "tt").mkdir(parents=True)
    (tree / "a.txt").write_text("a\n")
    git(tree, "init", "-q")
    git(tree, "add", "a.txt")
    git(tree, "commit", "-q", "-m", "one")
    log = tree / "spec" / "vco" / "tt" / "command.log"
    log.write_text("# f_low_ghz: s\nf_low_ghz = 3\n")
    run = rs.Run("vco", "tt", log.parent, {}, None, {}, None)
    head, dirty, _ = rs.set_state(tree, [run])
    assert len(head) == 40 and not dirty
    os.utime(log, (1.0e9, 1.0e9))
    with pytest.raises(rs.ReportError, match="older than"):
        rs.set_state(tree, [run])
    (tree / "a.txt").write_text("b\n")
    os.utime(log, None)
    assert rs.set_state(tree, [run])[1]


def test_crossing_rows_known_answers():
    print("crossings: the hold case at ss_cold and 0.735 V")
    config = rs.Config(["tt", "ss_cold"], HOLD_ROWS, {})
    crossing = [c for c in cx.CROSSINGS if c[0] == "ss_cold_vdd_high"]
    text, missed, problems = cx.report(config, ["hold"], crossing, False, CASES / "crossings")
    assert problems == []
    assert row_of(text, "hold_settle", 3) == ["ss_cold_vdd_high", "hold", "bias, lpf", "hold_settle", "12.5",
                                              "at most 10 mV", "missed", "ran"]
    assert "hold_settle_vdd | 3.25 | at most 10 mV | met | ran" in text
    assert "hold_tt" not in text
    assert missed == [("ss_cold_vdd_high", "hold", "hold_settle missed at 12.5 mV")]


def test_crossing_stopped_and_wrong_supply(tmp_path):
    shutil.copytree(CASES / "crossings", tmp_path / "crossings")
    config = rs.Config(["tt", "ss_cold"], HOLD_ROWS, {})
    crossing = [c for c in cx.CROSSINGS if c[0] == "ss_cold_vdd_high"]
    log = next((tmp_path / "crossings").rglob("command.log"))
    log.write_text(log.read_text() + "hold bench failed: hold never rises; see build/x/run.log\n")
    text, missed, problems = cx.report(config, ["hold"], crossing, False, tmp_path / "crossings")
    assert problems == [] and "| stopped: hold bench failed: hold never rises |" in text
    assert missed == [("ss_cold_vdd_high", "hold", "stopped (hold_settle, hold_settle_vdd not measured): "
                                                   "hold bench failed: hold never rises; see build/x/run.log")]

    # a run at the corner's own supply is not the crossing
    header = log.with_name("header.spice")
    header.write_text(header.read_text().replace("vdd=0.735", "vdd=0.665"))
    text, _, problems = cx.report(config, ["hold"], crossing, False, tmp_path / "crossings")
    assert any("vdd = 0.665, not 0.735" in p for p in problems) and "missing or unparsed" in text


def test_block_table_covers_the_cells():
    cells = {c["name"] for c in rs.tomllib.loads((ROOT / rs.CONFIG).read_text())["cell"]}
    assert set(cx.BLOCK_BENCH) == cells
    assert set(wl.BENCHES) == set(rs.load_config().benches) - wl.NO_CORNERS


def test_divider_count_and_frequency():
    print("wireload: the divider's count picked by its source")
    values = [(0.0, "N = 16, last 10 reference cycles (schematic)"),
              (1.0, "transistor divider open loop at ss_hot, N = 12..16, 9.736 GHz (schematic)")]
    assert wl.reduce(values, "divider", "log") == 1.0
    assert wl.reduce(values[::-1], "divider frequency", "log") == pytest.approx(9.736)
    with pytest.raises(rs.ReportError, match="not one"):
        wl.reduce(values[:1], "divider", "log")
    with pytest.raises(rs.ReportError, match="not one"):
        wl.reduce(values + values[1:], "divider", "log")
    with pytest.raises(rs.ReportError, match="not one a band"):
        wl.reduce([(4.0, "s")] * 7, 3, "log")
    assert wl.reduce([(float(b), "s") for b in range(8)], 5, "log") == 5.0
