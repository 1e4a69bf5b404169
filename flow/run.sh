#!/usr/bin/env bash
# Recombination logic through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
platform_dir=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/recomb/base
reports=$work/reports/ihp-sg13g2/recomb/base
mkdir -p "$work"
start=$(date +%s)

# Run from synthesis to the final layout, then the platform's DRC deck. Drop the flags of any make that
# runs this script (make test does, with -j and -k): ORFS then raced its own rules and stopped without a
# floorplan SDC.
unset MAKEFLAGS MFLAGS MAKELEVEL
export RECOMB_ROOT=$root
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES=2)
for target in finish drc; do
    echo "flow: make $target ($(( $(date +%s) - start )) s)"
    if ! "${orfs[@]}" "$target" > "$work/make_$target.log" 2>&1; then
        tail -n 30 "$work/make_$target.log"
        echo "flow: make $target failed, log in $work/make_$target.log" >&2
        exit 1
    fi
done

# Count routing, antenna and DRC violations
# The platform deck runs a second time without its global density rules, which a block this small
# can't meet alone; they hold on the whole die after its fill, so they are printed and not counted.
route_json=$work/logs/ihp-sg13g2/recomb/base/5_2_route.json
for report in "$route_json" "$reports/6_drc_count.rpt" "$results/6_final.gds" "$results/6_final.odb" \
              "$results/6_final.spef"; do
    [[ -f $report ]] || { echo "flow: $report missing" >&2; exit 1; }
done
route_violations=$(python3 -c "import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics['detailedroute__route__drc_errors'] + metrics['detailedroute__antenna__violating__nets'])" "$route_json")
all_violations=$(tr -d '[:space:]' < "$reports/6_drc_count.rpt")
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc_local.lyrdb" -rd densityRules=false \
    -r "$platform_dir/drc/sg13g2_minimal.lydrc" > "$work/drc_local.log" 2>&1 \
    || { tail -n 20 "$work/drc_local.log"; echo "flow: DRC without density rules failed" >&2; exit 1; }
grep -q "^Number of DRC errors:" "$work/drc_local.log" || { echo "flow: DRC log incomplete" >&2; exit 1; }
drc_violations=$(grep -c "<value>" "$work/drc_local.lyrdb" || true)
for count in "$route_violations" "$all_violations" "$drc_violations"; do
    [[ $count =~ ^[0-9]+$ ]] || { echo "flow: unreadable violation count '$count'" >&2; exit 1; }
done
echo "flow: $route_violations routing and antenna, $drc_violations DRC violations;" \
     "$(( all_violations - drc_violations )) of the global density rules, not counted"

# Time both corners with the derate
echo "flow: timing ($(( $(date +%s) - start )) s)"
RESULTS_DIR=$results SLOW_LIB=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    FAST_LIB=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
    openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/timing.log" 2>&1 \
    || { tail -n 20 "$work/timing.log"; echo "flow: timing report failed" >&2; exit 1; }
slack() {
    local found
    found=$(awk -v corner="$1" -v check="$2" '$1 == "slack" && $2 == corner && $3 == check {print $4}' "$work/timing.log")
    [[ $found =~ ^-?[0-9]+\.[0-9]+$ ]] || { echo "flow: no $2 slack for $1 in $work/timing.log" >&2; return 1; }
    echo "$found"
}
setup_slow=$(slack slow max)
setup_fast=$(slack fast max)
hold_slow=$(slack slow min)
hold_fast=$(slack fast min)
echo "flow: setup slack $setup_slow ns slow, $setup_fast ns fast; hold $hold_slow ns slow, $hold_fast ns fast"

# Print the figures
echo "drc_errors = $(( route_violations + drc_violations ))"
echo "setup_slack_ns = $(python3 -c "print(min($setup_slow, $setup_fast))")"
echo "hold_slack_ns = $(python3 -c "print(min($hold_slow, $hold_fast))")"
echo "flow: done in $(( $(date +%s) - start )) s"
