"""Tests of the bench wall-time report"""

import importlib.util
import os
import pathlib
import shutil
import time

import pytest

CASES = pathlib.Path(__file__).parent / "cases"
_PATH = pathlib.Path(__file__).resolve().parents[1] / "tools" / "bench_times.py"
_spec = importlib.util.spec_from_file_location("bench_times", _PATH)
bt = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bt)

T0 = 1.8e9   # an epoch second for the layout's zero


def build(folder, report="bench_times_report.json", layout="bench_times_run.txt", drop=()):
    """A signoff run folder from a layout case: each log and its .cmd, with their mtimes set."""
    for line in (CASES / layout).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        rel, start, end = line.split()
        log = folder / rel
        log.parent.mkdir(parents=True, exist_ok=True)
        cmd = log.with_name(log.name + ".cmd")
        cmd.write_text("cd . && python3 bench\n")
        os.utime(cmd, (T0 + float(start), T0 + float(start)))
        if rel not in drop:
            log.write_text("bench output\n")
            os.utime(log, (T0 + float(end), T0 + float(end)))
    if report:
        shutil.copy(CASES / report, folder / "report.json")
    return folder


def test_known_wall_times(tmp_path):
    benches, faults, checks = bt.collect(build(tmp_path))
    assert sorted(benches) == [("hold", "tt", 75.0), ("loop", "ss_cold", 1948.0), ("loop", "tt", 1834.0),
                               ("selector", "ss_cold", 389.0), ("vco", "tt", 422.0)]
    assert faults == {"selector_rising_edge": [("selector", "ss_cold", 240.0), ("selector", "tt", 150.0)]}
    assert checks == {"spec": 1962.4, "faults": 241.0}


def test_printed_core_minutes(tmp_path, capsys):
    assert bt.main(build(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "benches: 77.8 core-minutes" in out                 # 4668 s
    assert "fault reruns: 6.5 core-minutes" in out             # 390 s
    assert "benches and fault reruns: 84.3 core-minutes (budget 200)" in out
    assert "over the budget" not in out
    rows = [line.split() for line in out.splitlines()]
    assert ["fault", "selector_rising_edge", "selector", "ss_cold", "240"] in rows
    assert ["benches", "loop", "tt", "1834"] in rows


def test_over_budget_is_said(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bt, "CORE_MINUTES_BUDGET", 80)
    assert bt.main(build(tmp_path)) == 0
    assert "note: 4.3 core-minutes over the budget" in capsys.readouterr().out


@pytest.mark.parametrize("report", [None, "bench_times_report_cut.json", "bench_times_report_no_spec.json",
                                   "bench_times_report_no_seconds.json", "bench_times_report_unrun_fault.json"])
def test_missing_or_garbled_report_fails(tmp_path, capsys, report):
    assert bt.main(build(tmp_path, report=report)) == 1
    assert "bench_times:" in capsys.readouterr().err


def test_command_line_without_its_log_fails(tmp_path):
    with pytest.raises(bt.TimesError, match="no log"):
        bt.collect(build(tmp_path, drop=("spec/vco/tt/command.log",)))


def test_log_older_than_its_command_line_fails(tmp_path):
    folder = build(tmp_path)
    log = folder / "spec/vco/tt/command.log"
    os.utime(log, (T0, T0))
    with pytest.raises(bt.TimesError, match="older"):
        bt.collect(folder)


def test_corner_with_no_run_fails(tmp_path):
    folder = build(tmp_path)
    (folder / "spec/buffer/tt").mkdir(parents=True)
    with pytest.raises(bt.TimesError, match="holds no run"):
        bt.collect(folder)


def test_missing_folder_fails(tmp_path, capsys):
    assert bt.main(tmp_path / "nothing") == 1


def test_a_run_starts_when_its_log_was_created(tmp_path):
    # The command line was written an hour before a core was free; the log was created now.
    folder = build(tmp_path)
    cmd = folder / "spec/vco/tt/command.log.cmd"
    log = folder / "spec/vco/tt/command.log"
    log.unlink()
    hour_ago = time.time() - 3600
    os.utime(cmd, (hour_ago, hour_ago))
    log.write_text("bench output\n")
    born = bt.birth_time(log)
    if born is None:
        pytest.xfail("this file system keeps no creation time, so the wait for a core is counted")
    os.utime(log, (born + 100.0, born + 100.0))
    assert bt.corner_seconds(folder / "spec/vco/tt") == pytest.approx(100.0, abs=0.01)


def logged(tmp_path, text):
    """The vco run's log rewritten with text, its wall time (422 s) kept."""
    folder = build(tmp_path)
    log = folder / "spec/vco/tt/command.log"
    mtime = log.stat().st_mtime
    log.write_text(text)
    os.utime(log, (mtime, mtime))
    return folder / "spec/vco/tt"


def test_side_by_side_runs_count_their_cpu_time(tmp_path):
    corner = logged(tmp_path, "# model: five cold starts side by side\nbw_mhz = 7.1\n"
                              "# cpu: 1300.5 s in the bench and its simulations\n")
    assert bt.corner_seconds(corner) == pytest.approx(1300.5)


def test_cpu_time_under_the_wall_time_counts_the_wall_time(tmp_path):
    corner = logged(tmp_path, "# cpu: 400.0 s in the bench and its simulations\n")
    assert bt.corner_seconds(corner) == pytest.approx(422.0, abs=0.01)


@pytest.mark.parametrize("text", ["# cpu: many s in the bench\n", "# cpu: -3 s in the bench\n",
                                  "# cpu: 10 s\n# cpu: 20 s\n", "# cpu: nan s\n"])
def test_garbled_cpu_line_fails(tmp_path, text):
    with pytest.raises(bt.TimesError):
        bt.corner_seconds(logged(tmp_path, text))
