#!/usr/bin/env bash
# A controller through the stock OpenROAD flow, then its timing, routing and power figures
# usage: flow/run.sh [etfuse_ctrl | etfuse64_ctrl]
set -euo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
design=${1:-etfuse_ctrl}
case $design in
  etfuse_ctrl) work=$root/build/flow ;;
  etfuse64_ctrl) work=$root/build/flow_etfuse64_ctrl ;;
  *) fail "unknown design '$design', expected etfuse_ctrl or etfuse64_ctrl" ;;
esac
config=$root/flow/config.mk
sdc=$root/flow/$design.sdc
platform_dir=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/$design/base
logs=$work/logs/ihp-sg13g2/$design/base
reports=$work/reports/ihp-sg13g2/$design/base
sta_reports=$work/sta

need_file() {
  [[ -s $1 ]] || fail "missing or empty: $1"
}

number() {
  [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "$1: no number read (got '$2')"
}

# tools
for tool in make yosys openroad sta klayout; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
need_file "$flow_home/Makefile"
need_file "$config"
need_file "$sdc"

# stock flow
rm -rf "$work"
mkdir -p "$work" "$sta_reports"
echo "flow: ORFS on $design, log in $work/orfs.log" >&2
if ! (cd "$work" && ETFUSE_DESIGN=$design make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
  DESIGN_CONFIG="$config" WORK_HOME="$work" finish) > "$work/orfs.log" 2>&1; then
  tail -n 20 "$work/orfs.log" >&2
  fail "ORFS failed, see $work/orfs.log"
fi
need_file "$results/6_final.odb"
need_file "$results/6_final.v"
need_file "$results/6_final.spef"
need_file "$logs/6_report.log"

# sign-off timing, one corner a session
run_sta() {
  STA_CORNER=$1 STA_LIB=$2 STA_RESULTS=$results STA_REPORTS=$sta_reports STA_DESIGN=$design \
    ETFUSE_SDC=$sdc \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$sta_reports/sta_$1.log" 2>&1 \
    || fail "sta at the $1 corner failed, see $sta_reports/sta_$1.log"
  if grep -q '^Error' "$sta_reports/sta_$1.log"; then
    fail "sta at the $1 corner reported an error, see $sta_reports/sta_$1.log"
  fi
}
run_sta slow "$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
run_sta fast "$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
run_sta typ "$platform_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

need_file "$sta_reports/setup_slow.rpt"
need_file "$sta_reports/hold_fast.rpt"
need_file "$sta_reports/power_typ.rpt"
need_file "$sta_reports/power_valid_typ.rpt"
need_file "$sta_reports/cells.rpt"
setup=$(awk '$1 == "worst" && $2 == "slack" && $3 == "max" {print $4}' "$sta_reports/setup_slow.rpt")
hold=$(awk '$1 == "worst" && $2 == "slack" && $3 == "min" {print $4}' "$sta_reports/hold_fast.rpt")
number setup_slack_ns "$setup"
number hold_slack_ns "$hold"
awk -v s="$setup" -v h="$hold" 'BEGIN {exit !(s > -1e6 && s < 1e6 && h > -1e6 && h < 1e6)}' \
  || fail "a slack is unbounded (setup $setup, hold $hold): paths are unconstrained"

# detailed-route violations, from the router's last iteration
need_file "$logs/5_2_route.log"
violations=$(awk '/Number of violations =/ {value = $NF} END {sub(/\.$/, "", value); print value}' \
  "$logs/5_2_route.log")
number route_violations "$violations"
[[ -f $reports/5_route_drc.rpt ]] || fail "missing: $reports/5_route_drc.rpt"
listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
[[ $listed == "$violations" ]] || fail "router log says $violations violations, its report lists $listed"

# power at typical, 1.2 V
power_w=$(awk '$1 == "Total" {print $5; exit}' "$sta_reports/power_typ.rpt")
number power_w "$power_w"
power_uw=$(awk -v p="$power_w" 'BEGIN {printf "%.3f", p * 1e6}')
idd_ua=$(awk -v p="$power_w" 'BEGIN {printf "%.3f", p * 1e6 / 1.2}')
awk -v p="$power_w" 'BEGIN {exit !(p > 0)}' || fail "power report gives no positive total ($power_w W)"
power_valid_w=$(awk '$1 == "Total" {print $5; exit}' "$sta_reports/power_valid_typ.rpt")
number power_valid_w "$power_valid_w"
power_valid_uw=$(awk -v p="$power_valid_w" 'BEGIN {printf "%.3f", p * 1e6}')
idd_valid_ua=$(awk -v p="$power_valid_w" 'BEGIN {printf "%.3f", p * 1e6 / 1.2}')
awk -v p="$power_valid_w" -v r="$power_w" 'BEGIN {exit !(p > 0 && p < r)}' \
  || fail "power after valid ($power_valid_w W) is not positive and below the power while reading ($power_w W)"

need_file "$sta_reports/activity_typ.rpt"
sed 's/^/flow: activity of /' "$sta_reports/activity_typ.rpt" >&2

cells=$(awk '$1 == "cells" {print $2}' "$sta_reports/cells.rpt")
number cells "$cells"
[[ $cells -gt 0 ]] || fail "no cells in the final netlist"

# CPU of this shell and its children
# A subshell counts from zero, so times writes from this one.
times > "$work/cpu.txt"
cpu_s=$(awk '
  function seconds(t,  m) { m = t; sub(/m.*/, "", m); sub(/^[0-9]+m/, "", t); sub(/s$/, "", t); return m * 60 + t }
  {total += seconds($1) + seconds($2)}
  END {printf "%.1f", total}' "$work/cpu.txt")
number cpu_s "$cpu_s"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "power_uw = $power_uw"
echo "idd_ua = $idd_ua"
echo "power_valid_uw = $power_valid_uw"
echo "idd_valid_ua = $idd_valid_ua"
echo "cells = $cells"
echo "cpu_s = $cpu_s"
