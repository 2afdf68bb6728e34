#!/usr/bin/env bash
# Akerin: run one signoff sim and show its bench's progress lines as they are written
# usage: tools/follow_bench.sh OUT BENCH CORNER signoff sim CONFIG BENCH --corner CORNER [...]
set -u
out=$1 bench=$2 corner=$3
shift 3

# Start the run in the background; signoff sim prints only its verdict, so follow the bench's own log
# and print the verdict after it.
rm -rf "$out"
mkdir -p "$(dirname "$out")"
"$@" --out "$out" > "$out.verdict" 2>&1 &
pid=$!
tail --pid="$pid" -n +1 -F "$out/spec/$bench/$corner/command.log" 2>/dev/null
wait "$pid"
rc=$?
cat "$out.verdict"
exit $rc
