#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/logic}")
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v $tool > /dev/null || { echo "logic: $tool is not on PATH" >&2; exit 1; }
done

# BENCH AND RESET TEST
run() {
  local bench=$1 figure=$2
  rm -f "$work/$bench.vvp" "$work/$bench.log"
  if ! iverilog -g2012 -o "$work/$bench.vvp" "$root/rtl/braze_cal.sv" "$root/tests/logic/$bench.sv" \
      > "$work/$bench.compile.log" 2>&1; then
    cat "$work/$bench.compile.log"
    echo "logic: $bench does not compile" >&2
    return 1
  fi
  if ! (cd "$work" && vvp -n "$bench.vvp" > "$bench.log" 2>&1); then
    cat "$work/$bench.log"
    echo "logic: $bench did not run to its end" >&2
    return 1
  fi
  grep -E '^(FAIL|ERROR|large opposite)' "$work/$bench.log" || true
  if ! grep -E "^$figure = [0-9]+$" "$work/$bench.log"; then
    echo "logic: $bench printed no $figure" >&2
    return 1
  fi
}

status=0
run braze_cal_tb failures || status=1
run braze_cal_reset_tb unknown_outputs || status=1
exit $status
