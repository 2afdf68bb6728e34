#!/usr/bin/env bash
# Akerin logic through the stock OpenROAD flow
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "${1:-$flow_dir/../build/flow}" && cd "${1:-$flow_dir/../build/flow}" && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp

# start from an empty work folder
rm -rf "$work"/{logs,objects,reports,results}
cd "$work"

# run the steps, one log each
for step in synth floorplan place cts route finish; do
  echo "# flow: $step"
  start=$SECONDS
  if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
       NUM_CORES="${NUM_CORES:-2}" "$step" >"$work/$step.log" 2>&1; then
    tail -n 30 "$work/$step.log"
    echo "# flow: $step failed, see $work/$step.log"
    exit 1
  fi
  echo "# flow: $step done in $((SECONDS - start)) s"
done
