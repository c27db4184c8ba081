#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")/orfs
results=$work/results/ihp-sg13g2/braze_cal/base
logs=$work/logs/ihp-sg13g2/braze_cal/base

for tool in make yosys openroad klayout python3; do
  command -v $tool > /dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
test -d "$FLOW_HOME/platforms/ihp-sg13g2" || { echo "flow: no ihp-sg13g2 platform under FLOW_HOME" >&2; exit 1; }

# FLOW
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    BRAZE_ROOT="$root" NUM_CORES=1 > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
  test -s "$results/$file" || { echo "flow: $results/$file is missing" >&2; exit 1; }
done

# ROUTER VIOLATIONS
python3 "$root/flow/violations.py" "$logs/5_2_route.json"

# SLACKS
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" BRAZE_ROOT="$root" \
  run RUN_SCRIPT="$root/flow/slacks.tcl" > "$work/slacks.log" 2>&1 \
  || { cat "$work/slacks.log"; echo "flow: the slack report failed" >&2; exit 1; }
for figure in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
  grep -E "^$figure = -?[0-9.]+$" "$work/slacks.log" \
    || { echo "flow: $figure is missing from $work/slacks.log" >&2; exit 1; }
done

# RUN TIME
times > "$work/times.txt"
awk -v wall=$((SECONDS - start)) 'NR == 2 {
  split($1, user, /[ms]/); split($2, kernel, /[ms]/)
  printf "flow took %d s wall and %.0f s CPU\n", wall, user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]
}' "$work/times.txt"
