#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/outread_march/base
reports=$work/reports/ihp-sg13g2/outread_march/base
logs=$work/logs/ihp-sg13g2/outread_march/base

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

[[ -f $flow_home/Makefile ]] || fail "no ORFS Makefile in $flow_home (set FLOW_HOME)"
for tool in yosys openroad klayout; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done

# stock flow, from scratch every run
# make runs in the work folder, because some steps leave files in their current directory
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$work" -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
for file in 6_final.odb 6_final.spef; do
    [[ -s $results/$file ]] || fail "$results/$file is missing"
done

# timing, one corner a session
declare -A liberty=(
    [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
figures=$work/figures.txt
: > "$figures"
for corner in slow fast; do
    session=$work/timing_$corner.log
    if ! TIMING_CORNER=$corner TIMING_LIBERTY=${liberty[$corner]} TIMING_RESULTS=$results \
            OUTREAD_SDC=$root/flow/constraint.sdc \
            openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" > "$session" 2>&1; then
        tail -n 20 "$session" >&2
        fail "timing at the $corner corner failed, see $session"
    fi
    for check in setup hold; do
        grep -Eq "^${check}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$session" \
            || fail "no $check slack in $session"
    done
    grep -E '^[a-z0-9_]+ = -?[0-9]+(\.[0-9]+)?$' "$session" >> "$figures"
done

# route violations
# the router leaves its report empty when it ends clean, so its own last count must agree
drc_report=$reports/5_route_drc.rpt
route_log=$logs/5_2_route.log
[[ -f $drc_report ]] || fail "$drc_report is missing"
[[ -f $route_log ]] || fail "$route_log is missing"
grep -q 'Complete detail routing' "$route_log" || fail "$route_log shows no finished detailed route"
violations=$(grep -c '^violation type:' "$drc_report" || true)
logged=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$route_log" | tail -n 1)
[[ $logged == "$violations" ]] \
    || fail "$drc_report lists $violations violations, $route_log ends at ${logged:-no count}"
antennas=$(sed -n 's/.*ANT-0002\] Found \([0-9][0-9]*\) net violations\.$/\1/p' "$route_log" | tail -n 1)
[[ -n $antennas ]] || fail "no antenna check in $route_log"

worst=$(awk -F' = ' '/^(setup|hold)_slack_/ { if (worst == "" || $2 + 0 < worst + 0) worst = $2 } END { print worst }' "$figures")
[[ -n $worst ]] || fail "no slack parsed from $figures"
echo "worst_slack_ns = $worst"
echo "route_violations = $violations"
echo "antenna_violations = $antennas"
cat "$figures"
