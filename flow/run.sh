#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
orfs=$work/orfs
design=ihp-sg13g2/sar_trim/base
log=$work/flow.log

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Yosys's abc can hang where TERM is unset and TMPDIR is long, as under signoff, so the flow gets
# a short scratch folder of its own.
TMPDIR=$(mktemp -d /tmp/flow.XXXXXX) || fail "no scratch folder under /tmp"
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT

# STOCK FLOW TO THE ROUTED DESIGN
# The final report stage writes 6_final.odb and the extracted 6_final.spef. Metal fill and the
# GDS are left out because no figure below reads them.
rm -rf "$orfs"
make -f "$flow_home/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  FLOW_HOME="$flow_home" \
  WORK_HOME="$orfs" \
  LUNDET_ROOT="$root" \
  NUM_CORES="${NUM_CORES:-2}" \
  "$orfs/logs/$design/6_report.log" >"$log" 2>&1 \
  || { tail -n 30 "$log" >&2; fail "the stock flow failed, see $log"; }

results=$orfs/results/$design
reports=$orfs/reports/$design
for file in "$results/6_final.odb" "$results/6_final.spef" "$orfs/logs/$design/5_2_route.json"; do
  [ -s "$file" ] || fail "$file is missing"
done

# ROUTING VIOLATIONS
# The router's own count must agree with its report, which is empty when clean.
drc_count=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$orfs/logs/$design/5_2_route.json") || fail "no routing violation count in 5_2_route.json"
[ -f "$reports/5_route_drc.rpt" ] || fail "5_route_drc.rpt is missing"
drc_listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
[ "$drc_count" -eq "$drc_listed" ] \
  || fail "the router counts $drc_count violations and its report lists $drc_listed"

# SLACK, ONE CORNER AT A TIME
declare -A slack
for corner in slow fast; do
  case $corner in
    slow) lib=$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  report=$work/slack_$corner.log
  FLOW_LIB=$lib FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
    FLOW_SDC=$root/flow/sar_trim.sdc \
    openroad -exit -no_init -no_splash -threads 2 "$root/flow/slack.tcl" >"$report" 2>&1 \
    || fail "timing at $corner failed, see $report"
  grep -q '^\[ERROR' "$report" && fail "timing at $corner reported an error, see $report"
  for kind in setup hold; do
    value=$(awk -v name="flow_${kind}_slack" '$1 == name && $2 == "=" { print $3 }' "$report")
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $kind slack at $corner in $report"
    slack[${kind}_$corner]=$value
  done
done

# FIGURES
echo "route_violations = $drc_count"
for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${slack[setup_$corner]}"
  echo "hold_slack_${corner}_ns = ${slack[hold_$corner]}"
done
