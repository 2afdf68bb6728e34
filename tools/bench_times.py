#!/usr/bin/env python3
"""Akerin bench times: wall and core seconds of each bench and fault rerun"""

import json
import pathlib
import re
import subprocess
import sys

CORE_MINUTES_BUDGET = 200
CPU_LINE = re.compile(r"^# cpu: (\S+) s\b", re.MULTILINE)


class TimesError(RuntimeError):
    pass


def read_report(folder):
    """The run's report.json as a dict, with its spec check; TimesError when missing or garbled."""
    path = folder / "report.json"
    if not path.is_file():
        raise TimesError(f"no {path}: the signoff run did not finish")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise TimesError(f"{path} is not JSON: {e}") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), dict):
        raise TimesError(f"{path} has no spec check")
    for name, check in checks.items():
        if not isinstance(check, dict) or not isinstance(check.get("seconds"), (int, float)):
            raise TimesError(f"{path}: check {name} has no wall time")
        if not isinstance(check.get("items", []), list):
            raise TimesError(f"{path}: check {name} has no list of items")
    return report


def birth_time(path):
    """When the file was created (s), or None where the file system does not keep it."""
    done = subprocess.run(["stat", "-c", "%.9W", str(path)], capture_output=True, text=True)
    try:
        t = float(done.stdout.strip())
    except ValueError:
        return None
    return t if done.returncode == 0 and t > 0 else None


def cpu_seconds(log):
    """The CPU seconds a bench's log states on its '# cpu: N s' line, or None when it has none."""
    hits = CPU_LINE.findall(log.read_text(errors="replace"))
    if not hits:
        return None
    if len(hits) > 1:
        raise TimesError(f"{log} states its CPU time {len(hits)} times")
    try:
        value = float(hits[0])
    except ValueError:
        raise TimesError(f"{log}: unreadable CPU time {hits[0]!r}") from None
    if not value >= 0:
        raise TimesError(f"{log}: CPU time {hits[0]} is not a time")
    return value


def corner_seconds(corner_folder):
    """Core seconds of one bench at one corner, summed over its tool runs.

    A run ends when its log was last written. It starts when signoff created the log, which it does once
    a core is free; the command line beside it is written before the wait, so its time is used only
    where the file system keeps no creation time. A run whose log states more CPU time than its wall
    time (simulations side by side) counts its CPU time.
    """
    total, runs = 0.0, 0
    for cmd in sorted(corner_folder.rglob("*.log.cmd")):
        log = cmd.with_name(cmd.name[: -len(".cmd")])
        if not log.is_file():
            raise TimesError(f"{cmd} has no log beside it")
        start = max(cmd.stat().st_mtime, birth_time(log) or 0.0)
        seconds = log.stat().st_mtime - start
        if seconds < 0:
            raise TimesError(f"{log} is older than its command line {cmd}")
        cpu = cpu_seconds(log)
        total += seconds if cpu is None else max(seconds, cpu)
        runs += 1
    if runs == 0:
        raise TimesError(f"{corner_folder} holds no run")
    return total


def bench_rows(spec_folder):
    """[(bench, corner, core seconds)] of one signoff run's spec folder."""
    if not spec_folder.is_dir():
        raise TimesError(f"no folder {spec_folder}")
    rows = []
    for bench in sorted(p for p in spec_folder.iterdir() if p.is_dir()):
        corners = sorted(p for p in bench.iterdir() if p.is_dir())
        if not corners:
            raise TimesError(f"{bench} holds no corner")
        rows += [(bench.name, c.name, corner_seconds(c)) for c in corners]
    if not rows:
        raise TimesError(f"no bench run under {spec_folder}")
    return rows


def collect(folder):
    """The run's bench rows, the rows of each fault's rerun (and of any clean rerun beside them) and
    the checks' wall times."""
    folder = pathlib.Path(folder)
    report = read_report(folder)
    benches = bench_rows(folder / "spec")
    faults = {}
    for item in report["checks"].get("faults", {}).get("items", []):
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str) or not name:
            raise TimesError(f"{folder / 'report.json'}: a fault item has no name")
        if not name.startswith("pending/"):
            faults[name] = bench_rows(folder / "faults" / name / "run" / "spec")
    for extra in sorted((folder / "faults").glob("*/run/spec")):
        name = extra.parent.parent.name
        if name not in faults:
            faults[name] = bench_rows(extra)
    checks = {name: check["seconds"] for name, check in report["checks"].items()}
    return benches, faults, checks


def core_minutes(rows):
    return sum(s for _, _, s in rows) / 60.0


def main(folder):
    print(f"# bench times of {folder}", flush=True)
    try:
        benches, faults, checks = collect(folder)
    except TimesError as e:
        print(f"bench_times: {e}", file=sys.stderr)
        return 1
    print(f"{'run':<28}{'bench':<12}{'corner':<10}{'core s':>8}")
    for bench, corner, s in benches:
        print(f"{'benches':<28}{bench:<12}{corner:<10}{s:8.0f}")
    for name, rows in faults.items():
        for bench, corner, s in rows:
            print(f"{'fault ' + name:<28}{bench:<12}{corner:<10}{s:8.0f}")
    bench_total = core_minutes(benches)
    fault_total = sum(core_minutes(rows) for rows in faults.values())
    print(f"benches: {bench_total:.1f} core-minutes")
    print(f"fault reruns: {fault_total:.1f} core-minutes")
    total = bench_total + fault_total
    print(f"benches and fault reruns: {total:.1f} core-minutes (budget {CORE_MINUTES_BUDGET})")
    if total > CORE_MINUTES_BUDGET:
        print(f"note: {total - CORE_MINUTES_BUDGET:.1f} core-minutes over the budget")
    print("check wall times: " + ", ".join(f"{name} {s / 60:.1f} min" for name, s in checks.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/akerin"))
