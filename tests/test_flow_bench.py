"""Tests of the flow bench's reading of the stock flow's final reports."""

import importlib.util
import pathlib
import re
import shutil
import stat

import pytest

from akerin import spice

_PATH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "flow.py"
_spec = importlib.util.spec_from_file_location("flow_bench", _PATH)
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def with_slack(corner, side, value):
    """The clean report with one corner's worst slack line replaced."""
    head, rest = case("final_clean.rpt").split(f"worst slack, corner {corner}\n", 1)
    rest = re.sub(rf"worst slack {side} \S+", f"worst slack {side} {value}", rest, count=1)
    return head + f"worst slack, corner {corner}\n" + rest


def layout(folder, report="final_clean.rpt", drc="drc_clean.rpt", drop=()):
    """A flow work folder holding the case files where the flow writes its final reports."""
    base = {"reports": folder / "reports/asap7/akerin_ctrl/base",
            "results": folder / "results/asap7/akerin_ctrl/base",
            "logs": folder / "logs/asap7/akerin_ctrl/base"}
    files = {"5_route_drc.rpt": ("reports", drc), "6_akerin.rpt": ("reports", report),
             "6_final.sdc": ("results", "final.sdc"), "6_report.json": ("logs", "final_metrics.json")}
    for name, (where, source) in files.items():
        base[where].mkdir(parents=True, exist_ok=True)
        if name not in drop:
            shutil.copy(CASES / source, base[where] / name)
    return folder


# ---- known answers

def test_drc_counts():
    assert flow.drc_violations(case("drc_clean.rpt")) == 0
    assert flow.drc_violations(case("drc_three.rpt")) == 3


def test_corner_report_known_answer():
    final = flow.corner_report(case("final_clean.rpt"))
    assert final["slack"]["slow"]["setup"] == pytest.approx(0.54786)
    assert final["slack"]["slow"]["hold"] == pytest.approx(0.04964)
    assert final["slack"]["fast"]["setup"] == pytest.approx(0.66808)
    assert final["slack"]["fast"]["hold"] == pytest.approx(0.02033)
    assert final["power_w"]["slow"] == pytest.approx(244e-6)
    assert final["power_w"]["fast"] == pytest.approx(387e-6)
    assert (final["antenna"], final["unrouted"]) == (0, 0)


def test_size_known_answer():
    assert flow.size(case("final_metrics.json")) == (1840, pytest.approx(217.592))


def test_figures_known_answer():
    final = flow.corner_report(case("final_dirty.rpt"))
    found = flow.figures(3, final, 1840, 217.592)
    assert found["violations"][0] == 6
    assert found["slack_ns"][0] == pytest.approx(0.02033)
    assert "hold at the fast corner" in found["slack_ns"][1]
    assert found["cells"][0] == 1840
    assert found["area_um2"][0] == pytest.approx(217.592)
    assert found["power_slow_uw"][0] == pytest.approx(244.0)
    assert found["power_fast_uw"][0] == pytest.approx(387.0)


# ---- the worst slack in every order

@pytest.mark.parametrize("corner, side, value, expected", [
    ("slow", "min", "12.50", (0.0125, "slow", "hold")),      # slow worse, hold worse
    ("fast", "min", "-3.00", (-0.003, "fast", "hold")),      # fast worse, hold worse
    ("slow", "max", "-35.20", (-0.0352, "slow", "setup")),   # slow worse, setup worse
    ("fast", "max", "-80.00", (-0.08, "fast", "setup")),     # fast worse, setup worse
])
def test_worst_slack_in_every_order(corner, side, value, expected):
    final = flow.corner_report(with_slack(corner, side, value))
    slack, where, check = flow.worst_slack(final["slack"])
    assert (where, check) == expected[1:]
    assert slack == pytest.approx(expected[0])


def test_worst_slack_needs_both_corners_and_checks():
    slack = {"slow": {"setup": 0.5, "hold": 0.05}, "fast": {"setup": 0.6}}
    with pytest.raises(ValueError, match="hold"):
        flow.worst_slack(slack)
    with pytest.raises(ValueError, match="fast"):
        flow.worst_slack({"slow": slack["slow"]})


# ---- missing or garbled reports fail

def test_garbled_drc_report_fails():
    with pytest.raises(ValueError, match="line 9"):
        flow.drc_violations(case("drc_cut.rpt"))


def test_cut_corner_report_fails():
    with pytest.raises(ValueError, match="Total row of power at fast"):
        flow.corner_report(case("final_cut.rpt"))


@pytest.mark.parametrize("old, new, message", [
    ("worst slack, corner fast", "worst slack, corner typical", "worst slack, corner fast"),
    ("worst slack min 20.33", "worst slack min INF", "is INF"),
    ("worst slack min 20.33", "worst slack min n/a", "not a number"),
    ("worst slack min 20.33", "worst slack min 1e+30", "no path is timed"),
    ("worst slack min 20.33", "", "no hold slack at fast"),
    ("worst slack min 20.33", "worst slack min 20.33 ps", "not understood"),
    ("time 1ps", "time 1s", "units"),
    ("unrouted nets 0", "", "unrouted nets"),
    ("(Watts)", "(mW)", "not in watts"),
])
def test_garbled_corner_report_fails(old, new, message):
    text = case("final_clean.rpt")
    assert old in text
    with pytest.raises(ValueError, match=message):
        flow.corner_report(text.replace(old, new, 1))


def test_metrics_without_size_fail():
    with pytest.raises(ValueError, match="count__stdcell"):
        flow.size('{"finish__design__instance__area__stdcell": 217.6}')
    with pytest.raises(ValueError, match="not JSON"):
        flow.size(case("final_metrics.json")[:200])


def test_derate_known_and_missing():
    found = flow.derates(case("final.sdc"))
    assert found == {"early": pytest.approx(0.95), "late": pytest.approx(1.05)}
    flow.check_derates(found)
    with pytest.raises(ValueError, match="no late derate"):
        flow.check_derates({"early": 0.95})
    with pytest.raises(ValueError, match="less than 5%"):
        flow.check_derates({"early": 0.95, "late": 1.02})


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "6_akerin.rpt", "6_final.sdc", "6_report.json"])
def test_missing_report_fails(tmp_path, name):
    with pytest.raises(spice.SimError, match=name):
        flow.judge(layout(tmp_path, drop=(name,)))


def test_whole_folder_known_answer(tmp_path):
    drc, final, cells, area = flow.judge(layout(tmp_path, report="final_dirty.rpt", drc="drc_three.rpt"))
    assert (drc, final["antenna"], final["unrouted"], cells) == (3, 2, 1, 1840)


# ---- the flow's own failures

def script(folder, body):
    path = folder / "run.sh"
    path.write_text("#!/usr/bin/env bash\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_failed_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "RUN_SCRIPT", script(tmp_path, 'echo "# flow: synth"\necho "ERROR: no top"\nexit 1\n'))
    with pytest.raises(spice.SimError, match="exit 1"):
        flow.run_flow(tmp_path)
    out = capsys.readouterr().out
    assert "# flow: synth" in out and "#   ERROR: no top" in out


def test_hung_flow_times_out(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "RUN_SCRIPT", script(tmp_path, "sleep 30\n"))
    monkeypatch.setattr(flow, "TIMEOUT_S", 1)
    with pytest.raises(spice.SimError, match="did not finish"):
        flow.run_flow(tmp_path)


def test_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", lambda work: layout(work, report="final_dirty.rpt", drc="drc_three.rpt"))
    flow.main()
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 6" in lines
    assert "slack_ns = 0.02033" in lines
    assert "cells = 1840" in lines
    assert "power_slow_uw = 244" in lines
