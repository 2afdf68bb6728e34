#!/usr/bin/env python3
"""Akerin run sets: signoff run folders, their figures and their commit."""

import concurrent.futures
import dataclasses
import datetime
import math
import os
import pathlib
import re
import subprocess
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/akerin.toml"

# The reports themselves are rewritten while the tree is otherwise clean, so they never make it dirty.
GENERATED = ("doc/wireload.md", "doc/crossings.md")
STAMP = "run.txt"
SIM_OUT = "sim.out"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})$")
SOURCE = re.compile(r"^# (\w+): (.*)$")
BENCH_FAILED = re.compile(r"^\w+ bench failed: ")
TRACEBACK = "Traceback (most recent call last):"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ReportError(RuntimeError):
    pass


@dataclasses.dataclass
class Config:
    corners: list
    rows: list
    benches: dict


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    folder: pathlib.Path
    figures: dict
    failure: str | None
    params: dict
    stamp: dict | None


def load_config(root=ROOT, config=CONFIG):
    """Corners, [[spec]] rows and [[bench]] entries of the configuration and the files it includes."""
    path = pathlib.Path(root) / config
    try:
        own = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ReportError(f"can't read {path}: {e}") from None
    included = own.get("include", [])
    corners, rows = [], []
    for name in [included] if isinstance(included, str) else included:
        try:
            part = tomllib.loads((pathlib.Path(root) / name).read_text())
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise ReportError(f"can't read {name}: {e}") from None
        corners += [c["name"] for c in part.get("corner", [])]
        rows += part.get("spec", [])
    corners += [c["name"] for c in own.get("corner", [])]
    rows += own.get("spec", [])
    if not corners or not rows:
        raise ReportError(f"{path} and its includes hold no corner or no [[spec]] row")
    return Config(corners, rows, {b["name"]: b for b in own.get("bench", [])})


def row_bench(row):
    return row["figure"].split(".", 1)[0]


def row_figure(row):
    return row["figure"].split(".", 1)[1]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def margin(row, value):
    """Distance of a value inside the row's limits, in the row's unit; negative when missed."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise ReportError(f"row {row['name']} has neither min nor max")
    return min(sides)


def worst(row, points):
    """(corner, value, margin) of the least margin over [(corner, value)]; the first on a tie."""
    if not points:
        raise ReportError(f"row {row['name']} has no value")
    best = None
    for corner, value in points:
        m = margin(row, value)
        if best is None or m < best[2]:
            best = (corner, value, m)
    return best


def spice_number(text):
    """A SPICE value such as 0.3f or 0.735 as a float."""
    m = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?\w*", str(text).strip().lower())
    if not m:
        raise ReportError(f"{text!r} is not a SPICE number")
    return float(m[1]) * SUFFIX.get(m[2], 1.0)


def parse_log(text, name="command.log"):
    """({figure: [(value, source)]}, failure line or None) of a command bench's log.

    Every line is blank, a comment, a figure right after its '# name: source' line, or the start of
    the bench's own failure report, after which the rest of the log is that report."""
    figures, source, lines = {}, None, text.splitlines()
    for k, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith(TRACEBACK):
            tail = [x.strip() for x in lines[k:] if x.strip()]
            return figures, tail[-1] if tail else line
        if BENCH_FAILED.match(line):
            return figures, line
        if line.startswith("#"):
            m = SOURCE.match(line)
            source = (m[1], m[2]) if m else None
            continue
        m = FIGURE.match(line)
        if not m:
            raise ReportError(f"{name} line {k} is neither a comment nor a figure: {line!r}")
        value = float(m[2])
        if not math.isfinite(value):
            raise ReportError(f"{name} line {k}: {m[1]} is not finite")
        if source is None or source[0] != m[1]:
            raise ReportError(f"{name} line {k}: figure {m[1]} has no '# {m[1]}: source' line before it")
        figures.setdefault(m[1], []).append((value, source[1]))
        source = None
    return figures, None


def read_header(path):
    """The parameters signoff set for one run (vdd, temp and every .param) from its header.spice."""
    if not path.is_file():
        raise ReportError(f"no {path}")
    params = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^\.param (\w+)=(\S+)$", line.strip())
        if m:
            params[m[1]] = m[2]
        m = re.match(r"^\.temp (\S+)$", line.strip())
        if m:
            params["temp"] = m[1]
    if "vdd" not in params:
        raise ReportError(f"{path} sets no vdd")
    return params


def read_stamp(path):
    """The key-value lines the runner writes beside a run, or None when there is no stamp."""
    if not path.is_file():
        return None
    stamp = {}
    for line in path.read_text().splitlines():
        key, _, value = line.partition(" ")
        if not key or not value:
            raise ReportError(f"{path}: garbled line {line!r}")
        stamp[key] = value
    for key in ("commit", "dirty", "started", "exit"):
        if key not in stamp:
            raise ReportError(f"{path} has no {key}")
    return stamp


def sim_failure(text, bench):
    """signoff's own line on a command that stopped, from its printed output, or None."""
    for line in text.splitlines():
        if f"the command of bench {bench} " in line:
            line = line.split(": ", 1)[1] if ": " in line else line
            return re.sub(r"; see \S+$", "", line)
    return None


def find_run(set_root, bench, corner, wheres):
    """The corner folder of one bench run: the runner's BENCH-CORNER/spec/BENCH/* or a base folder's
    spec/BENCH/WHERE, WHERE being one of wheres."""
    own = set_root / f"{bench}-{corner}"
    if own.is_dir():
        spec = own / "spec" / bench
        found = [p for p in spec.glob("*") if p.is_dir()] if spec.is_dir() else []
        if len(found) != 1:
            raise ReportError(f"{own} holds {len(found)} runs of {bench}, not one")
        return own, found[0]
    for where in wheres:
        folder = set_root / "spec" / bench / where
        if folder.is_dir():
            return None, folder
    looked = f"{bench}-{corner}/" + (f" and spec/{bench}/{' or '.join(wheres)}" if wheres else "")
    raise ReportError(f"no run of {bench} at {corner} under {set_root} (looked for {looked})")


def read_run(set_root, bench, corner, wheres, expect):
    """One run's figures, failure and parameters; expect maps a parameter to the value it must have."""
    own, folder = find_run(pathlib.Path(set_root), bench, corner, wheres)
    log = folder / "command.log"
    if not log.is_file():
        raise ReportError(f"no {log}")
    params = read_header(folder / "header.spice")
    for name, value in expect.items():
        if name not in params or not math.isclose(spice_number(params[name]), spice_number(value), rel_tol=1e-6):
            raise ReportError(f"{folder} ran with {name} = {params.get(name)}, not {value}")
    stamp, stopped = None, None
    if own is not None:
        stamp = read_stamp(own / STAMP)
        if stamp is None:
            raise ReportError(f"{own} has no {STAMP}: it was not started by the runner")
        if not (own / SIM_OUT).is_file():
            raise ReportError(f"{own} has no {SIM_OUT}")
        stopped = sim_failure((own / SIM_OUT).read_text(errors="replace"), bench)

    # read the log; a command that signoff saw stop may leave any text in it
    try:
        figures, failure = parse_log(log.read_text(errors="replace"), str(log))
    except ReportError:
        if stopped is None:
            raise
        figures, failure = {}, stopped
    return Run(bench, corner, folder, figures, relative(failure or stopped), params, stamp)


def relative(text):
    """A message with the project's own paths written from its root, as a clone would see them."""
    return None if text is None else text.replace(f"{ROOT}/", "")


def git_state(path):
    """(HEAD commit, dirty) of the git tree holding path; the generated reports don't count."""
    def git(*args):
        done = subprocess.run(["git", "-C", str(path), *args], capture_output=True, text=True)
        if done.returncode != 0:
            raise ReportError(f"git {' '.join(args)} in {path}: {done.stderr.strip()}")
        return done.stdout.strip()

    top = git("rev-parse", "--show-toplevel")
    head = git("rev-parse", "HEAD")
    status = subprocess.run(["git", "-C", top, "status", "--porcelain", "--untracked-files=no", "--", ".",
                             *(f":(exclude){p}" for p in GENERATED)], capture_output=True, text=True)
    if status.returncode != 0:
        raise ReportError(f"git status in {top}: {status.stderr.strip()}")
    return head, bool(status.stdout.strip())


def commit_time(path, commit):
    done = subprocess.run(["git", "-C", str(path), "show", "-s", "--format=%ct", commit],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ReportError(f"git show {commit}: {done.stderr.strip()}")
    return int(done.stdout.strip())


def set_state(set_root, runs):
    """(commit, dirty, date) of one set of runs; ReportError when its runs come from several commits.

    Runs the runner started carry a stamp. A base folder from signoff run or signoff sim carries
    none, so its commit is the HEAD of the tree holding it and its dirty state is the tree's now; it is
    refused when any of its logs is older than that commit."""
    stamps = [r.stamp for r in runs if r.stamp is not None]
    if stamps and len(stamps) != len(runs):
        raise ReportError(f"{set_root} mixes runs the runner started with others")
    if stamps:
        commits = sorted({s["commit"] for s in stamps})
        if len(commits) > 1:
            raise ReportError(f"the runs under {set_root} come from commits {', '.join(commits)}")
        dirty = any(s["dirty"] != "no" for s in stamps)
        return commits[0], dirty, min(s["started"] for s in stamps)
    head, dirty = git_state(set_root)
    made = commit_time(set_root, head)
    oldest = min((r.folder / "command.log").stat().st_mtime for r in runs)
    if oldest < made:
        raise ReportError(f"a run under {set_root} is older than its tree's HEAD {head[:12]}: it was run "
                          f"from an earlier commit")
    return head, dirty, utc(oldest)


def utc(seconds):
    return datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def check_sets(states, allow_dirty):
    """The one commit of every set, and whether any was dirty; ReportError when they differ."""
    commits = sorted({s[0] for s in states})
    if len(commits) > 1:
        raise ReportError(f"the sets come from different commits ({', '.join(c[:12] for c in commits)}): "
                          f"run both from one commit")
    dirty = any(s[1] for s in states)
    if dirty and not allow_dirty:
        raise ReportError("a set was run from a dirty tree: commit first (ALLOW_DIRTY=1 only while developing)")
    return commits[0], dirty


def run_sims(jobs, workers, root=ROOT):
    """Run [(label, bench, corner, [--at values], out folder)] of signoff sim, `workers` at once, in the
    given order; each out folder gets the command's output (sim.out) and a stamp (run.txt)."""
    env = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    total, done = len(jobs), [0]

    def one(job):
        label, bench, corner, at, out = job
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
                   *[x for a in at for x in ("--at", a)], "--out", str(out)]
        head, dirty = git_state(root)
        started = time.time()
        print(f"start {label}: {' '.join(command)}", flush=True)
        result = subprocess.run(command, cwd=root, env=env, capture_output=True, text=True)
        end_head, end_dirty = git_state(root)
        out.mkdir(parents=True, exist_ok=True)
        (out / SIM_OUT).write_text(result.stdout + result.stderr)
        (out / STAMP).write_text(
            f"commit {head}\n"
            f"dirty {'yes' if dirty or end_dirty or end_head != head else 'no'}\n"
            f"started {utc(started)}\n"
            f"minutes {(time.time() - started) / 60:.1f}\n"
            f"exit {result.returncode}\n")
        done[0] += 1
        print(f"end {label} ({done[0]}/{total}): exit {result.returncode}, "
              f"{(time.time() - started) / 60:.1f} min", flush=True)
        return result.returncode

    with concurrent.futures.ThreadPoolExecutor(max(1, workers)) as pool:
        return list(pool.map(one, jobs))


def table(header, rows):
    """A Markdown table; a | inside a cell is escaped."""
    def cells(r):
        return "| " + " | ".join(str(c).replace("|", "\\|") for c in r) + " |"
    return "\n".join([cells(header), "|" + "---|" * len(header), *(cells(r) for r in rows)]) + "\n"


def number(value):
    return f"{value:.4g}"


def signed(value):
    return f"{value:+.3g}"


def pick(argument):
    """A comma-separated filter as a list, or None for everything."""
    return [x for x in argument.split(",") if x] if argument else None
