#!/usr/bin/env python3
"""Akerin wire-load report."""

import argparse
import datetime
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import runsets as rs  # noqa: E402

# longest first, so that the last runs to finish are short ones
BENCHES = ["loop", "detector", "model", "buffer", "pump", "vco", "loopgain", "selector", "hold", "selstop"]
# The logic and rtl benches run their rows at typical only and hold no analog net, and the flow is not
# a bench of this configuration, so their rows have no corners to load.
NO_CORNERS = {"logic", "rtl", "flow"}
LOADS = ("0.15", "0.3")
OUT = "doc/wireload.md"
BUILD = pathlib.Path("build/wireload")

# quantities the design leans on: (label, unit, bench, figure, how a corner's values reduce, spread)
RING = "ring at vmid, band {}"
QUANTITIES = (
    [(RING.format(0), "GHz", "vco", "f_vmid_b0_ghz", "one", "K"),
     (RING.format(7), "GHz", "vco", "f_vmid_b7_ghz", "one", "K")]
    + [(f"Kvco at vmid, band {b}", "GHz/V", "vco", "kvco_ghz_per_v", b, "greatest") for b in range(8)]
    + [("tuning margin, worst band", "%", "vco", "dr2_margin_pct", "least", "least"),
       ("loop bandwidth, least", "MHz", "model", "bw_mhz", "least", "least"),
       ("loop bandwidth, greatest", "MHz", "model", "bw_mhz", "greatest", "greatest"),
       ("phase margin, least", "deg", "model", "pm_deg", "least", "least"),
       ("hold settle from 0 V and 0.45 V", "mV", "hold", "error_mv", "greatest", "greatest"),
       ("hold settle from vdd", "mV", "hold", "error_vdd_mv", "greatest", "greatest"),
       ("handover pulse", "ps", "selector", "min_pulse_ps", "least", "least"),
       ("handover pulse after a ring stop", "ps", "selstop", "min_pulse_ps", "least", "least"),
       ("divider count error at the ring's highest + 10%", "", "loop", "count_error", "divider", "greatest"),
       ("divider test frequency", "GHz", "loop", "count_error", "divider frequency", "least")])
DIVIDER = "divider open loop"
KVCO_BANDS = 8


def wheres(corner, load):
    """The folder names a base folder's run at this corner and load may have."""
    return ([corner] if load == LOADS[0] else []) + [f"{corner}_cwire_{load}f"]


def read_set(set_root, benches, corners, load):
    """{(bench, corner): Run} of one load, and the missing or garbled runs as messages."""
    runs, problems = {}, []
    for bench in benches:
        for corner in corners:
            try:
                runs[bench, corner] = rs.read_run(set_root, bench, corner, wheres(corner, load),
                                                  {"cwire": f"{load}f"})
            except rs.ReportError as e:
                problems.append(str(e))
    return runs, problems


def reduce(values, how, where):
    """One number from a run's printed values of a figure."""
    numbers = [v for v, _ in values]
    if how == "one":
        if len(numbers) != 1:
            raise rs.ReportError(f"{where} prints {len(numbers)} values, not one")
        return numbers[0]
    if isinstance(how, int):
        if len(numbers) != KVCO_BANDS:
            raise rs.ReportError(f"{where} prints {len(numbers)} values, not one a band")
        return numbers[how]
    if how.startswith("divider"):
        picked = [(v, s) for v, s in values if DIVIDER in s]
        if len(picked) != 1:
            raise rs.ReportError(f"{where} has {len(picked)} values whose source says '{DIVIDER}', not one")
        if how == "divider":
            return picked[0][0]
        m = re.search(r"(\d+(?:\.\d+)?) GHz", picked[0][1])
        if not m:
            raise rs.ReportError(f"{where}: the divider source names no frequency: {picked[0][1]!r}")
        return float(m[1])
    return min(numbers) if how == "least" else max(numbers)


def row_cells(row, runs, corners, problems):
    """(worst cell, corner cell, margin or None) of one row at one load."""
    points, failed = [], []
    for corner in corners:
        run = runs.get((rs.row_bench(row), corner))
        if run is None:
            continue
        if run.failure is not None:
            failed.append(corner)
            continue
        values = run.figures.get(rs.row_figure(row))
        if not values:
            problems.append(f"{run.folder / 'command.log'} holds no {row['figure']} for row {row['name']}")
            continue
        points += [(corner, v) for v, _ in values]
    if failed:
        return "run failed", ", ".join(failed), None
    if not points:
        return "missing", "", None
    corner, value, m = rs.worst(row, points)
    return rs.number(value), corner, m


def main_table(config, sets, benches, corners, problems):
    rows, summary = [], []
    for row in config.rows:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        bench = rs.row_bench(row)
        if bench in NO_CORNERS:
            rows.append([name, row["figure"], rs.limit_text(row), row.get("unit", ""),
                         "no corners: not applicable", *["n/a"] * 6])
            continue
        if bench not in BENCHES:
            problems.append(f"row {row['name']}: bench {bench} is not one this report runs")
            continue
        if bench not in benches:
            continue
        at = [c for c in row.get("corners", config.corners) if c in corners]
        if not at:
            continue
        cells, margins = [], []
        for load in LOADS:
            value, corner, m = row_cells(row, sets[load], at, problems)
            cells += [value, corner, "not known" if m is None else rs.signed(m)]
            margins.append(m)
        change = "" if None in margins else rs.signed(margins[1] - margins[0])
        rows.append([name, row["figure"], rs.limit_text(row), row.get("unit", ""), *cells, change])
        summary.append((row, margins))
    header = ["Row", "Figure", "Limit", "Unit", "Worst, 0.15 fF", "Corner", "Margin", "Worst, 0.3 fF",
              "Corner", "Margin", "Change"]
    return rs.table(header, rows), summary


def quantity_table(sets, benches, corners, problems, every_corner=True):
    rows, spreads = [], {}
    for label, unit, bench, figure, how, spread in QUANTITIES:
        if bench not in benches:
            continue
        for load in LOADS:
            cells, numbers = [], []
            for corner in corners:
                run = sets[load].get((bench, corner))
                if run is None:
                    cells.append("missing")
                    continue
                if run.failure is not None:
                    cells.append("run failed")
                    continue
                values = run.figures.get(figure)
                if not values:
                    problems.append(f"{run.folder / 'command.log'} holds no {bench}.{figure} ({label})")
                    cells.append("missing")
                    continue
                try:
                    x = reduce(values, how, f"{run.folder / 'command.log'} {bench}.{figure}")
                except rs.ReportError as e:
                    problems.append(str(e))
                    cells.append("missing")
                    continue
                cells.append(rs.number(x))
                numbers.append(x)
            if len(numbers) < len(corners):
                last = ""
            elif spread == "K" and not every_corner:
                last = "needs every corner"
            elif spread == "K":
                spreads[label, load] = max(numbers) / min(numbers)
                last = f"K = {spreads[label, load]:.3f}"
            else:
                last = rs.number(min(numbers) if spread == "least" else max(numbers))
            rows.append([label, unit, f"{load} fF", *cells, last])
    return rs.table(["Quantity", "Unit", "Load", *corners, "K or worst"], rows), spreads


def paragraph(summary, spreads):
    """Plain sentences on the rows that lose margin and the rows that fail at 0.3 fF."""
    known = [(row, m) for row, m in summary if None not in m]
    losing = sorted(((row, m) for row, m in known if m[1] < m[0]), key=lambda x: x[1][1] - x[1][0])
    failing = [(row, m) for row, m in known if m[1] < 0 and not row.get("stretch")]
    stretch = [(row, m) for row, m in known if m[1] < 0 and row.get("stretch")]
    unit = lambda row: f" {row['unit']}" if row.get("unit") else ""  # noqa: E731
    text = []
    if losing:
        parts = [f"{row['name']} by {m[0] - m[1]:.3g}{unit(row)} (to {rs.signed(m[1])})" for row, m in losing]
        verb = "loses" if len(losing) == 1 else "lose"
        text.append(f"Of the {len(known)} rows measured, {len(losing)} {verb} margin at 0.3 fF: "
                    + "; ".join(parts) + ".")
    elif known:
        text.append(f"No row loses margin at 0.3 fF over the {len(known)} rows measured.")
    if failing:
        names = [r["name"] + (" (missed at 0.15 fF too)" if m[0] < 0 else "") for r, m in failing]
        text.append("The rows that fail at 0.3 fF are " + ", ".join(names)
                    + ", and each needs a note among the design failures.")
    elif known:
        text.append("No binding row fails at 0.3 fF.")
    if stretch:
        text.append("The stretch rows " + ", ".join(r["name"] for r, _ in stretch) + " miss at 0.3 fF.")
    for band in (0, 7):
        a, b = spreads.get((RING.format(band), "0.15")), spreads.get((RING.format(band), "0.3"))
        if a and b:
            text.append(f"The corner spread K of band {band} at vmid moves from {a:.3f} to {b:.3f}.")
    return " ".join(text) + "\n" if text else ""


def set_roots(base):
    """{load: folder} of the two sets: BASE or the runner's own at 0.15 fF, the runner's at 0.3 fF."""
    return {load: pathlib.Path(base).resolve() if base and load == LOADS[0] else rs.ROOT / BUILD / load
            for load in LOADS}


def report(config, benches, corners, roots, allow_dirty):
    """The report's text, whether a run failed, and the problems that forbid it."""
    sets, problems, states = {}, [], []
    for load in LOADS:
        root = roots[load]
        runs, missing = read_set(root, benches, corners, load)
        sets[load] = runs
        problems += missing
        if runs and not missing:
            try:
                states.append(rs.set_state(root, list(runs.values())) + (load,))
            except rs.ReportError as e:
                problems.append(str(e))
    if problems:
        return None, False, problems
    try:
        commit, dirty = rs.check_sets([s[:2] for s in states], allow_dirty)
    except rs.ReportError as e:
        return None, False, [str(e)]

    first, summary = main_table(config, sets, benches, corners, problems)
    second, spreads = quantity_table(sets, benches, corners, problems, corners == config.corners)
    if problems:
        return None, False, problems
    failed = sorted(f"{b} at {c} ({load} fF): {r.failure}" for load in LOADS for (b, c), r in sets[load].items()
                    if r.failure is not None)
    partial = benches != BENCHES or corners != config.corners
    dates = ", ".join(f"{s[2]} ({s[3]} fF)" for s in states)
    lines = [
        "# Wire-load report",
        "",
        "Every local net of the blocks carries the estimated wire load cwire. This report shows how each "
        "row's margin moves when that load is doubled from 0.15 fF to 0.3 fF, at every corner.",
        "",
        f"Generated by tools/wireload.py (make wireload) from commit {commit}{' (dirty)' if dirty else ''}, "
        f"runs of {dates}, written {rs.utc(datetime.datetime.now().timestamp())}."
        + (f" Partial: benches {', '.join(benches)}, corners {', '.join(corners)}." if partial else ""),
        "",
        "## Rows",
        "",
        "Margin is the limit minus the worst figure, in the row's unit, positive when the row is met.",
        "",
        first,
        "## Quantities the design leans on",
        "",
        second,
        "## Summary",
        "",
        paragraph(summary, spreads),
    ]
    if failed:
        lines += ["These runs failed, so their rows are not known:", ""] + [f"- {x}" for x in failed] + [""]
    return "\n".join(lines), bool(failed), problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Akerin wire-load report")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--benches", default="")
    parser.add_argument("--corners", default="")
    parser.add_argument("--base", default="", help="a signoff run or signoff sim folder at 0.15 fF")
    parser.add_argument("--allow-dirty", action="store_true")
    parser.add_argument("--no-run", action="store_true", help="write the report from the runs there are")
    args = parser.parse_args(argv)
    config = rs.load_config()

    # check the bench list against the configuration
    have = set(config.benches) - NO_CORNERS
    if have != set(BENCHES):
        print(f"wireload: the configuration's benches {sorted(have)} are not {sorted(BENCHES)}", file=sys.stderr)
        return 2
    benches = [b for b in BENCHES if b in (rs.pick(args.benches) or BENCHES)]
    corners = [c for c in config.corners if c in (rs.pick(args.corners) or config.corners)]
    unknown = ((set(rs.pick(args.benches) or []) - set(BENCHES))
               | (set(rs.pick(args.corners) or []) - set(config.corners)))
    if unknown or not benches or not corners:
        print(f"wireload: unknown or empty filter {sorted(unknown)}", file=sys.stderr)
        return 2

    # run both loads, longest bench first
    if not args.no_run:
        jobs = []
        for bench in benches:
            for load in ([] if args.base else [LOADS[0]]) + [LOADS[1]]:
                at = [] if load == LOADS[0] else [f"cwire={load}f"]
                jobs += [(f"{bench} {c} {load} fF", bench, c, at, rs.ROOT / BUILD / load / f"{bench}-{c}")
                         for c in corners]
        print(f"wireload: {len(jobs)} runs, {args.jobs} at once", flush=True)
        rs.run_sims(jobs, args.jobs)

    # write the report
    print("wireload: reading the runs", flush=True)
    text, failed, problems = report(config, benches, corners, set_roots(args.base), args.allow_dirty)
    if text is None:
        for p in problems:
            print(f"wireload: {p}", file=sys.stderr)
        print("wireload: no report written", file=sys.stderr)
        return 1
    partial = benches != BENCHES or corners != config.corners
    out = rs.ROOT / (BUILD / "wireload-partial.md" if partial else OUT)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wireload: wrote {out}", flush=True)
    for p in problems:
        print(f"wireload: {p}", file=sys.stderr)
    if failed:
        print("wireload: a run failed; the report records it", file=sys.stderr)
    return 1 if failed or problems else 0


if __name__ == "__main__":
    sys.exit(main())
