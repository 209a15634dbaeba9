#!/usr/bin/env bash
# Reset test of the SAR logic in Icarus
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

source "$root/rtl/run_folder.sh"
work=$(run_folder "$root" reset)

command -v iverilog >/dev/null 2>&1 || { echo "reset: iverilog is not on PATH"; exit 1; }

iverilog -g2012 -Wall -Wno-timescale -s sar_reset_tb -o "$work/sar_reset_tb.vvp" "$root/rtl/sar_reset_tb.sv" "$root/rtl/sar.sv" \
  > "$work/iverilog.log" 2>&1 || { cat "$work/iverilog.log"; echo "reset: iverilog failed"; exit 1; }

set +e
vvp -n "$work/sar_reset_tb.vvp" > "$work/sar_reset_tb.log" 2>&1
status=$?
set -e
cat "$work/sar_reset_tb.log"
[ "$status" -eq 0 ] || { echo "reset: the test stopped with exit code $status"; exit 1; }
last=$(grep -E '^[a-z_]+ = ' "$work/sar_reset_tb.log" | tail -n 1 || true)
[[ $last =~ ^unknown_outputs\ =\ [0-9]+$ ]] || { echo "reset: the test printed no unknown-output count"; exit 1; }
