#!/usr/bin/env python3
"""Akerin RTL bench"""

import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akerin import spice  # noqa: E402

TESTBENCHES = ("tb_akerin_ctrl", "tb_akerin_lockdet", "tb_akerin_bandcal", "tb_akerin_ctrl_reset",
               "tb_akerin_bandcal_reset")
BUILD_TIMEOUT_S = 120
RUN_TIMEOUT_S = 300

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)$")
VERDICT = re.compile(r"^(PASS|FAIL)\b")
MISSES = re.compile(r"^(FAIL\b|    check failed)")


# ---- measurements (tests/test_rtl_bench.py)

def parse_run(text, returncode, reset):
    """(passed, failed) of one testbench from its output and exit code.

    Raises ValueError when the output has no single summary line, when the summary disagrees with the
    PASS and FAIL lines or the exit code, or when a reset test lacks its reset_unknowns line or reports
    unknowns as a pass.
    """
    lines = text.splitlines()
    found = [m for m in map(SUMMARY.match, lines) if m]
    if len(found) != 1:
        raise ValueError(f"expected one line 'N passed, N failed', found {len(found)}: the testbench did not finish")
    passed, failed = int(found[0][1]), int(found[0][2])
    if passed + failed == 0:
        raise ValueError("the testbench ran no case")
    verdicts = [m[1] for m in map(VERDICT.match, lines) if m]
    if (verdicts.count("PASS"), verdicts.count("FAIL")) != (passed, failed):
        raise ValueError(f"{verdicts.count('PASS')} PASS and {verdicts.count('FAIL')} FAIL lines against the "
                         f"summary's {passed} passed, {failed} failed")
    if (returncode != 0) != (failed != 0):
        raise ValueError(f"exit code {returncode} with {failed} failed cases")
    if reset:
        unknowns = [int(m[1]) for m in map(UNKNOWNS.match, lines) if m]
        if len(unknowns) != 1:
            raise ValueError(f"expected one line 'reset_unknowns = N', found {len(unknowns)}")
        if unknowns[0] and not failed:
            raise ValueError(f"{unknowns[0]} unknown outputs after reset in a test that reports no failure")
    return passed, failed


def totals(results):
    """(cases, failures) summed over {testbench: (passed, failed)}."""
    if not results:
        raise ValueError("no testbench ran")
    return (sum(p + f for p, f in results.values()), sum(f for _, f in results.values()))


# ---- runs

def build(out):
    """Compile every testbench into out with the rules of rtl/rtl.mk."""
    cmd = ["make", "-s", "-f", str(ROOT / "rtl" / "rtl.mk"), f"RTL_BUILD={out}", "rtl-tb"]
    try:
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=BUILD_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise spice.SimError(f"the testbenches did not compile within {BUILD_TIMEOUT_S} s") from None
    except FileNotFoundError as e:
        raise spice.SimError(f"the testbenches did not compile: {e}") from None
    (out / "build.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise spice.SimError(f"the testbenches did not compile (make exit {p.returncode}): {p.stderr[-1500:]}")
    for name in TESTBENCHES:
        if not (out / f"{name}.vvp").is_file():
            raise spice.SimError(f"make left no {name}.vvp in {out}")


def run(out, name):
    """Run one compiled testbench; its output goes to NAME.log, never to this bench's own output."""
    try:
        p = subprocess.run(["vvp", "-n", str(out / f"{name}.vvp")], cwd=out, capture_output=True, text=True,
                           timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise spice.SimError(f"{name} did not finish within {RUN_TIMEOUT_S} s") from None
    except FileNotFoundError as e:
        raise spice.SimError(f"{name} did not run: {e}") from None
    text = p.stdout + p.stderr
    (out / f"{name}.log").write_text(text)
    try:
        result = parse_run(text, p.returncode, reset=name.endswith("_reset"))
    except ValueError as e:
        raise spice.SimError(f"{name}: {e}; see {out / (name + '.log')}") from None
    for line in filter(MISSES.match, text.splitlines()):
        print(f"#   {line.strip()}", flush=True)
    return result


def main():
    out = spice.workdir("rtl")
    t0 = time.time()
    print("# rtl: compiling the testbenches (Icarus)", flush=True)
    build(out)
    results = {}
    for name in TESTBENCHES:
        t1 = time.time()
        results[name] = run(out, name)
        passed, failed = results[name]
        print(f"# rtl: {name}: {passed} passed, {failed} failed ({time.time() - t1:.1f} s)", flush=True)
    cases, failures = totals(results)
    source = f"{len(TESTBENCHES)} Icarus testbenches of the RTL"
    spice.figure("failures", failures, source)
    spice.figure("cases", cases, source)
    print(f"# rtl: {time.time() - t0:.1f} s in all", flush=True)


if __name__ == "__main__":
    spice.bench_main(main, "rtl")
