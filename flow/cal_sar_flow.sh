#!/usr/bin/env bash
# ============================================================================
# cal_sar_flow.sh  --  calibration logic through the stock ORFS flow
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: flow/cal_sar_flow.sh WORK_DIR}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
reports=$work/reports/sky130hd/cal_sar/base
logs=$work/logs/sky130hd/cal_sar/base
export TMPDIR=/tmp

# Slack report of each corner
# The stock final report gives one slack over all corners, so this hook
# writes it corner by corner in the same session, after extraction.
cat >"$work/corner_slack.tcl" <<'TCL'
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $path w]
puts $report "time unit [sta::unit_scale_abbrev_suffix time]"
close $report
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $path a]
    puts $report "\ncorner $corner $check"
    close $report
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $path
  }
}
TCL

# Flow
# Old results are removed first, so that a failed step can't leave the
# reports of an earlier run behind.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! make -C "$work" -f "$flow_home/Makefile" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    POST_FINAL_REPORT_TCL="$work/corner_slack.tcl" finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# Figures
python3 "$root/scripts/flow_metrics.py" \
  --slack "$reports/6_corner_slack.rpt" --route "$logs/5_2_route.json"
