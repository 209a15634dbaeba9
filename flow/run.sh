#!/usr/bin/env bash
# SAR logic through Yosys and the stock OpenROAD flow on sky130hd, then OpenSTA at each corner alone
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

source "$root/rtl/run_folder.sh"
work=$(run_folder "$root" flow)

fail() { echo "flow: $*"; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for file in "$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib" "$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib"; do
  [ -f "$file" ] || fail "no Liberty file $file"
done
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on PATH"
done

# Yosys's abc hangs when TMPDIR is long
export TMPDIR=/tmp

# Flow
# A reused folder could hand an earlier run's reports to a failed one, so the flow's folders go first.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
start=$(date +%s)
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; fail "the OpenROAD flow failed, see $work/flow.log"; }
echo "flow: synthesis to GDS took $(( $(date +%s) - start )) s"

results=$work/results/sky130hd/sar/base
reports=$work/reports/sky130hd/sar/base
logs=$work/logs/sky130hd/sar/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" \
            "$reports/6_finish.rpt" "$logs/5_2_route.json" "$logs/6_report.json"; do
  [ -s "$file" ] || fail "the flow left no $file"
done

# Timing, each corner loaded alone
run_corner() {
  local name=$1 library=$2
  LIBERTY=$library ODB=$results/6_final.odb SDC=$root/flow/constraint.sdc SPEF=$results/6_final.spef \
    openroad -exit -no_splash -threads 1 "$root/flow/sta.tcl" > "$work/sta_$name.log" 2>&1 \
    || { tail -n 20 "$work/sta_$name.log"; fail "OpenSTA failed at the $name corner"; }
  grep -q '^check_setup end$' "$work/sta_$name.log" || fail "OpenSTA did not finish at the $name corner"
  local complaints
  complaints=$(sed -n '/^check_setup begin$/,/^check_setup end$/p' "$work/sta_$name.log" | sed '1d;$d')
  [ -z "$complaints" ] || { echo "$complaints"; fail "check_setup found faults in the constraints at the $name corner"; }
  grep -qE '^worst_slack_ns -?[0-9.]+ -?[0-9.]+$' "$work/sta_$name.log" || fail "OpenSTA printed no worst slack at the $name corner"
}
run_corner slow "$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib"
run_corner fast "$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib"

read -r _ slow_setup slow_hold < <(grep '^worst_slack_ns ' "$work/sta_slow.log" | tail -n 1)
read -r _ fast_setup fast_hold < <(grep '^worst_slack_ns ' "$work/sta_fast.log" | tail -n 1)
echo "flow: slow corner setup $slow_setup ns, hold $slow_hold ns; fast corner setup $fast_setup ns, hold $fast_hold ns"

# Figures from the flow's own reports
figures=$(python3 - "$logs/5_2_route.json" "$logs/6_report.json" "$reports/6_finish.rpt" <<'PYTHON'
import json
import re
import sys

route = json.load(open(sys.argv[1]))
report = json.load(open(sys.argv[2]))
finish = open(sys.argv[3]).read()

violations = route["detailedroute__route__drc_errors"]
area = report["finish__design__instance__area__stdcell"]

# Total of the slow corner's power table
section = finish.split("finish report_power", 1)[1]
slow = section.split("Corner: slow", 1)[1].split("Corner:", 1)[0]
total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", slow, re.M)
power_uw = float(total.group(1)) * 1e6

print(f"route_violations = {int(violations)}")
print(f"area_um2 = {float(area):.1f}")
print(f"power_uw = {power_uw:.4g}")
PYTHON
) || fail "the flow's reports could not be read"

echo "flow: power is the flow's slow-corner estimate at its default switching activity"
# Each row takes the worse of the two corners
worse() { python3 -c 'import sys; print(min(float(sys.argv[1]), float(sys.argv[2])))' "$1" "$2"; }
echo "setup_slack_ns = $(worse "$slow_setup" "$fast_setup")"
echo "hold_slack_ns = $(worse "$slow_hold" "$fast_hold")"
echo "$figures"
