#!/usr/bin/env bash
# Self-checking bench of the SAR logic in Icarus: rtl/logic.sh [TRANSITIONS]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
transitions=$(realpath -m "${1:-$root/rtl/transitions_tt.txt}")

source "$root/rtl/run_folder.sh"
work=$(run_folder "$root" logic)

command -v iverilog >/dev/null 2>&1 || { echo "logic: iverilog is not on PATH"; exit 1; }
[ -f "$transitions" ] || { echo "logic: no transitions file at $transitions"; exit 1; }

iverilog -g2012 -Wall -Wno-timescale -s sar_tb -o "$work/sar_tb.vvp" "$root/rtl/sar_tb.sv" "$root/rtl/sar.sv" \
  > "$work/iverilog.log" 2>&1 || { cat "$work/iverilog.log"; echo "logic: iverilog failed"; exit 1; }

# vvp can exit 0 after an error message, so the bench's own last figure must be the count
set +e
vvp -n "$work/sar_tb.vvp" "+transitions=$transitions" > "$work/sar_tb.log" 2>&1
status=$?
set -e
cat "$work/sar_tb.log"
[ "$status" -eq 0 ] || { echo "logic: the bench stopped with exit code $status"; exit 1; }
last=$(grep -E '^[a-z_]+ = ' "$work/sar_tb.log" | tail -n 1 || true)
[[ $last =~ ^failures\ =\ [0-9]+$ ]] || { echo "logic: the bench printed no failure count"; exit 1; }
