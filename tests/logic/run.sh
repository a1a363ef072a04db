#!/usr/bin/env bash
set -u

out=${1:?usage: run.sh OUTPUT_FOLDER}
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$out"
status=0

run_bench() {
  local bench=$1 figure=$2

  if ! iverilog -g2012 -o "$out/$bench.vvp" "$root/tests/logic/$bench.sv" "$root/rtl/ebedge_cal.sv" \
      > "$out/$bench.build.log" 2>&1; then
    echo "$bench: build failed" >&2
    cat "$out/$bench.build.log" >&2
    status=1
    return
  fi

  if ! vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1; then
    echo "$bench: run failed" >&2
    status=1
  fi

  grep -E '^(failed|known miss): |^known_misses = ' "$out/$bench.log"
  if ! grep -E "^$figure = [0-9]+$" "$out/$bench.log"; then
    echo "$bench: no closing line $figure" >&2
    status=1
  fi
}

run_bench ebedge_cal_tb bench_failures
run_bench ebedge_cal_reset_tb unknown_after_reset

exit $status
