#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/flow
reports=$work/reports/sky130hd/bucor_ctrl/base
logs=$work/logs/sky130hd/bucor_ctrl/base

fail() {
  echo "flow bench: $*" >&2
  exit 1
}

# TOOLS
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the OpenROAD flow scripts"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib ]] || fail "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad; do
  command -v "$tool" > /dev/null || fail "missing tool: $tool"
done
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/logic/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# Start empty, so that no report of an earlier run can be read as this one's.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# FLOW
start=$SECONDS
if ! "${orfs[@]}" > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  fail "the flow failed, see $work/flow.log"
fi
echo "flow took $((SECONDS - start)) s" >> flow.log

# TIMING
if ! "${orfs[@]}" run RUN_SCRIPT="$root/logic/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing > timing.log 2>&1; then
  tail -n 30 timing.log >&2
  fail "timing failed, see $work/timing.log"
fi

# VIOLATIONS
for report in "$reports/5_route_drc.rpt" "$reports/drt_antennas.log" "$logs/5_2_route.log" "$logs/7_timing.log"; do
  [[ -f $report ]] || fail "missing $report"
done

drc=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
if [[ $drc -eq 0 && -s $reports/5_route_drc.rpt ]]; then
  fail "5_route_drc.rpt holds no violation that could be read"
fi

# The last antenna check of the route step writes drt_antennas.log and its count to the log.
antenna=$(grep -oP 'ANT-0002\] Found \K[0-9]+(?= net violations)' "$logs/5_2_route.log" | tail -n 1 || true)
[[ -n $antenna ]] || fail "no antenna count in 5_2_route.log"
if [[ $antenna -eq 0 && -s $reports/drt_antennas.log ]]; then
  fail "drt_antennas.log is not empty, but the route log counts no antenna violation"
fi

read -r unplaced unrouted < <(awk '/^placement unplaced/ {print $3, $5}' "$logs/7_timing.log")
[[ -n ${unrouted:-} ]] || fail "no placement line in 7_timing.log"

# SLACK
slacks=$(awk '/^slack (slow|fast) setup/ {print $4, $6}' "$logs/7_timing.log")
[[ $(wc -l <<< "$slacks") -eq 2 ]] || fail "7_timing.log lacks a slack line for each corner"
# A slack as large as the clock period means no path was constrained.
awk '$1 > 50 || $2 > 50 {exit 1}' <<< "$slacks" || fail "a corner has no constrained path"

echo "violations = $((drc + antenna + unplaced + unrouted))"
awk 'NR == 1 || $1 < setup {setup = $1} NR == 1 || $2 < hold {hold = $2}
     END {printf "setup_slack_ns = %.3f\nhold_slack_ns = %.3f\n", setup, hold}' <<< "$slacks"
