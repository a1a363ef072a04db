#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"

# the flow's make rules do not follow config.mk or the step scripts, so every run starts empty
for kind in logs objects reports results; do
  rm -rf "$work/$kind/sky130hd/ebedge_cal"
done

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
    > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed; the whole log is $work/flow.log" >&2
  exit 1
fi
