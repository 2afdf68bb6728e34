#!/usr/bin/env python3
"""Print each bench's wall time per corner from a signoff run's folders.

A run's start is the time signoff wrote its command line (command.log.cmd or run.log.cmd), its end the
last write of the log beside it. Usage: bench_times.py build/signoff/NAME
"""
import pathlib
import sys


def main(folder):
    spec = pathlib.Path(folder) / "spec"
    if not spec.is_dir():
        print(f"bench_times: no folder {spec}", file=sys.stderr)
        return 1
    rows = []
    for cmd in sorted(spec.glob("*/*/*.log.cmd")):
        log = cmd.with_suffix("")
        if not log.is_file():
            print(f"bench_times: {cmd} has no log beside it", file=sys.stderr)
            return 1
        bench, corner = cmd.parent.parent.name, cmd.parent.name
        rows.append((bench, corner, log.stat().st_mtime - cmd.stat().st_mtime))
    if not rows:
        print(f"bench_times: no bench run under {spec}", file=sys.stderr)
        return 1
    print(f"{'bench':<12}{'corner':<10}{'wall s':>8}")
    for b, c, s in rows:
        print(f"{b:<12}{c:<10}{s:8.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/akerin"))
