#!/usr/bin/env python3
"""Akerin flow bench"""

import json
import math
import os
import pathlib
import re
import signal
import subprocess
import sys
import threading
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akerin import spice  # noqa: E402

RUN_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "akerin_ctrl"
CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}
TIMEOUT_S = 35 * 60
DERATE = {"early": 0.95, "late": 1.05}

DRC_LINE = re.compile(r"^(violation type: .+|\s+srcs: .*|\s+bbox = \(.*\) on Layer \S+"
                      r"|\s+(comment|congestion information): .*)$")
RULE = re.compile(r"^={20,}$")
UNDERLINE = re.compile(r"^-{20,}$")
TIME_UNIT = re.compile(r"^time 1(fs|ps|ns)$")
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
COUNT = re.compile(r"^(antenna violating nets|unrouted nets) (\d+)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$")
DERATE_LINE = re.compile(r"^set_timing_derate -(early|late) (\S+)$")
NS_PER = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}


# ---- measurements (tests/test_flow_bench.py)

def drc_violations(text):
    """Violations in the detailed router's DRC report (5_route_drc.rpt): one 'violation type:' line each.

    An empty report is a clean route. Raises ValueError on a line that is none of the report's forms.
    """
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if not DRC_LINE.match(line):
            raise ValueError(f"DRC report line {number} not understood: {line.strip()[:80]!r}")
        count += line.startswith("violation type: ")
    return count


def sections(text):
    """{title: [lines]} of a report written as rule, title, underline, body (6_akerin.rpt)."""
    lines = text.splitlines()
    found = {}
    title = None
    index = 0
    while index < len(lines):
        line = lines[index]
        if RULE.match(line):
            if index + 2 >= len(lines) or not UNDERLINE.match(lines[index + 2]):
                raise ValueError(f"report line {index + 1}: a rule with no title and underline")
            title = lines[index + 1].strip()
            if title in found:
                raise ValueError(f"report section '{title}' appears twice")
            found[title] = []
            index += 3
            continue
        if line.strip():
            if title is None:
                raise ValueError(f"report line {index + 1} stands before any section: {line.strip()[:80]!r}")
            found[title].append(line.rstrip())
        index += 1
    return found


def section(found, title):
    if title not in found:
        raise ValueError(f"the report has no section '{title}'")
    return found[title]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is {text}")
    return value


def corner_report(text):
    """Slack in ns, routing counts and power in W from the flow's own report at each corner (6_akerin.rpt).

    Returns {"slack": {corner: {"setup": ns, "hold": ns}}, "antenna": n, "unrouted": n,
    "power_w": {corner: W}}. A missing section, corner or check, a slack with no path behind it
    (OpenSTA's 1e30) or a line that is not understood raises ValueError.
    """
    found = sections(text)

    # time unit
    units = [TIME_UNIT.match(line.strip()) for line in section(found, "units")]
    if len(units) != 1 or not units[0]:
        raise ValueError(f"units section not understood: {section(found, 'units')}")
    scale = NS_PER[units[0][1]]

    # worst slack at each corner
    slack = {}
    for corner in CORNERS:
        checks = {}
        for line in section(found, f"worst slack, corner {corner}"):
            m = SLACK.match(line.strip())
            if not m:
                raise ValueError(f"slack line at {corner} not understood: {line.strip()[:80]!r}")
            value = number(m[2], f"worst slack {m[1]} at {corner}")
            if abs(value) >= 1e29:
                raise ValueError(f"worst slack {m[1]} at {corner} is {m[2]}: no path is timed")
            if CHECKS[m[1]] in checks:
                raise ValueError(f"worst slack {m[1]} at {corner} given twice")
            checks[CHECKS[m[1]]] = value * scale
        for check in CHECKS.values():
            if check not in checks:
                raise ValueError(f"no {check} slack at {corner}")
        slack[corner] = checks

    # antenna and unrouted nets
    counts = {}
    for line in section(found, "antenna and unrouted nets"):
        m = COUNT.match(line.strip())
        if not m or m[1] in counts:
            raise ValueError(f"routing count line not understood: {line.strip()[:80]!r}")
        counts[m[1]] = int(m[2])
    for name in ("antenna violating nets", "unrouted nets"):
        if name not in counts:
            raise ValueError(f"the report has no count of {name}")

    # power at each corner
    power = {}
    for corner in CORNERS:
        lines = section(found, f"report_power at 312.5 MHz, corner {corner}")
        if not any("(Watts)" in line for line in lines):
            raise ValueError(f"power at {corner} is not in watts")
        totals = [m for m in (POWER_TOTAL.match(line.strip()) for line in lines) if m]
        if len(totals) != 1:
            raise ValueError(f"expected one Total row of power at {corner}, found {len(totals)}")
        parts = [number(value, f"power at {corner}") for value in totals[0].groups()]
        if abs(parts[0] + parts[1] + parts[2] - parts[3]) > 0.02 * parts[3] + 1e-9:
            raise ValueError(f"power at {corner}: internal, switching and leakage don't add up to the total")
        power[corner] = parts[3]

    return {"slack": slack, "antenna": counts["antenna violating nets"],
            "unrouted": counts["unrouted nets"], "power_w": power}


def worst_slack(slack):
    """(ns, corner, check) of the least slack over every corner and both checks."""
    worst = None
    for corner in CORNERS:
        if corner not in slack:
            raise ValueError(f"no slack at the {corner} corner")
        for check in CHECKS.values():
            if check not in slack[corner]:
                raise ValueError(f"no {check} slack at the {corner} corner")
            if worst is None or slack[corner][check] < worst[0]:
                worst = (slack[corner][check], corner, check)
    return worst


def size(text):
    """(cells, area in um^2) of the standard cells, fillers left out, from the final metrics (6_report.json)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as e:
        raise ValueError(f"final metrics are not JSON: {e}") from None
    values = []
    for key in ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell"):
        if key not in metrics:
            raise ValueError(f"final metrics lack {key}")
        values.append(number(str(metrics[key]), key))
    if values[0] <= 0 or values[1] <= 0:
        raise ValueError(f"final metrics give {values[0]:g} cells in {values[1]:g} um^2")
    return int(values[0]), values[1]


def derates(text):
    """{early, late} cell and net derates of the final SDC (6_final.sdc)."""
    found = {}
    for line in text.splitlines():
        m = DERATE_LINE.match(line.strip())
        if m:
            found[m[1]] = number(m[2], f"{m[1]} derate")
    return found


def check_derates(found):
    """Raise unless the final SDC derates early and late paths by at least 5%."""
    for side, bound in DERATE.items():
        if side not in found:
            raise ValueError(f"the final SDC has no {side} derate")
        if (found[side] > bound) if side == "early" else (found[side] < bound):
            raise ValueError(f"the final SDC derates {side} paths by {found[side]:g}, less than 5%")


# ---- run

def run_flow(work):
    """Run flow/run.sh into work, showing its step lines; its whole output goes to work/run.log."""
    env = dict(os.environ, NUM_CORES=os.environ.get("AKERIN_FLOW_CORES", "2"), TMPDIR="/tmp")
    timed_out = threading.Event()
    with open(work / "run.log", "w") as log:
        try:
            process = subprocess.Popen([str(RUN_SCRIPT), str(work)], cwd=ROOT, env=env, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True, start_new_session=True)
        except OSError as e:
            raise spice.SimError(f"flow/run.sh did not start: {e}") from None

        def stop():
            timed_out.set()
            os.killpg(process.pid, signal.SIGKILL)

        timer = threading.Timer(TIMEOUT_S, stop)
        timer.start()
        try:
            for line in process.stdout:
                log.write(line)
                log.flush()
                text = line.rstrip()
                print(text if text.startswith("# ") else f"#   {text}", flush=True)
            returncode = process.wait()
        finally:
            timer.cancel()
    if timed_out.is_set():
        raise spice.SimError(f"the flow did not finish within {TIMEOUT_S // 60} minutes")
    if returncode != 0:
        raise spice.SimError(f"the flow failed (exit {returncode}), see {work / 'run.log'}")


def read(path):
    try:
        return path.read_text()
    except OSError as e:
        raise spice.SimError(f"the flow left no {path.name}: {e}") from None


def judge(work):
    """Read the final reports; raises ValueError or SimError for a missing or garbled one."""
    reports = work / "reports" / "asap7" / DESIGN / "base"
    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"

    check_derates(derates(read(results / "6_final.sdc")))
    drc = drc_violations(read(reports / "5_route_drc.rpt"))
    final = corner_report(read(reports / "6_akerin.rpt"))
    cells, area = size(read(logs / "6_report.json"))
    return drc, final, cells, area


def figures(drc, final, cells, area):
    """{figure: (value, source)} in the order printed."""
    source = "stock OpenROAD flow on asap7, final reports"
    slack, corner, check = worst_slack(final["slack"])
    found = {
        "violations": (drc + final["antenna"] + final["unrouted"], f"{source}, DRC, antenna and unrouted summed"),
        "slack_ns": (slack, f"{source}, {check} at the {corner} corner"),
        "cells": (cells, f"{source}, standard cells without fillers"),
        "area_um2": (area, f"{source}, standard cells without fillers"),
    }
    for corner in CORNERS:
        found[f"power_{corner}_uw"] = (final["power_w"][corner] * 1e6,
                                       f"{source}, ref and fb at 312.5 MHz, default activity, {corner} corner")
    return found


def main():
    work = spice.workdir("flow")
    t0 = time.time()
    print(f"# flow: {DESIGN} through the stock OpenROAD flow in {work}", flush=True)
    run_flow(work)
    drc, final, cells, area = judge(work)

    # comments
    for corner in CORNERS:
        setup, hold = final["slack"][corner]["setup"], final["slack"][corner]["hold"]
        print(f"# flow: {corner} corner, setup slack {setup:.3f} ns, hold slack {hold:.3f} ns", flush=True)
    print(f"# flow: {drc} DRC violations, {final['antenna']} antenna violations, {final['unrouted']} unrouted nets",
          flush=True)

    # figures
    for name, (value, source) in figures(drc, final, cells, area).items():
        spice.figure(name, value, source)
    print(f"# flow: {time.time() - t0:.0f} s in all", flush=True)


if __name__ == "__main__":
    spice.bench_main(main, "flow")
