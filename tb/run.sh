#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"
status=0

# Compiles and runs one bench, then passes on its log and demands exactly one figure line.
bench() {
  local top=$1 figure=$2
  shift 2
  if ! iverilog -g2012 -o "$work/$top.vvp" -s "$top" "$@" > "$work/$top.compile.log" 2>&1; then
    cat "$work/$top.compile.log"
    echo "logic: $top does not compile" >&2
    status=1
    return
  fi
  if ! vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1; then
    grep -v -E "^$figure = " "$work/$top.log"
    echo "logic: $top stopped with an error" >&2
    status=1
    return
  fi
  grep -v -E "^$figure = " "$work/$top.log"
  local lines
  lines=$(grep -c -E "^$figure = [0-9]+$" "$work/$top.log")
  if [ "$lines" -ne 1 ]; then
    echo "logic: $top printed $lines lines of $figure, not one" >&2
    status=1
    return
  fi
  grep -E "^$figure = [0-9]+$" "$work/$top.log"
}

# SELF-CHECKING BENCH
bench sar_trim_tb failures rtl/sar_trim.sv tb/channel_model.sv tb/sar_trim_tb.sv

# RESET TEST
bench sar_trim_reset_tb unknown_outputs rtl/sar_trim.sv tb/sar_trim_reset_tb.sv

exit $status
