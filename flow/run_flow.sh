#!/usr/bin/env bash
# dufband control logic flow
#
# Takes rtl/dufband_ctrl.sv through the stock OpenROAD flow in $FLOW_HOME on
# ihp-sg13g2 (flow/config.mk, flow/constraint.sdc), then times the routed
# design in OpenSTA with the slow and then the fast Liberty loaded alone, and
# counts the violations in detailed routing's report. It prints
# slack_slow_ns, slack_fast_ns and route_violations, works in $SIGNOFF_DIR
# when signoff runs it, else in build/flow, and exits non-zero when a step or
# a report is missing.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work="${SIGNOFF_DIR:-$root/build/flow}"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
variant=ctrl
platform=ihp-sg13g2
libs="$flow_home/platforms/$platform/lib"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# check the tools and the flow
for tool in make openroad yosys sta; do
    command -v "$tool" > /dev/null || { echo "ctrl_flow: $tool is missing"; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "ctrl_flow: no flow in $flow_home"; exit 1; }

# start from an empty work folder
for folder in logs objects reports results; do
    rm -rf "${work:?}/$folder"
done

# run the stock flow to the final layout
echo "ctrl_flow: running the flow in $work"
start=$(date +%s)
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        FLOW_VARIANT="$variant" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log"
    echo "ctrl_flow: the flow stopped, see $work/flow.log"
    exit 1
fi
echo "ctrl_flow: flow done in $(( $(date +%s) - start )) s"
results="$work/results/$platform/dufband_ctrl/$variant"
reports="$work/reports/$platform/dufband_ctrl/$variant"
logs="$work/logs/$platform/dufband_ctrl/$variant"

# time one Liberty corner at a time
declare -A slack
for corner in slow fast; do
    case $corner in
        slow) lib="$libs/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) lib="$libs/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    status=0
    CTRL_CORNER=$corner CTRL_LIB="$lib" CTRL_NETLIST="$results/6_final.v" CTRL_SPEF="$results/6_final.spef" \
        CTRL_SDC="$root/flow/constraint.sdc" \
        sta -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/sta_$corner.log" 2>&1 || status=$?
    grep '^ctrl_flow:' "$work/sta_$corner.log" || true
    value=$(sed -nE 's/^worst_slack_ns = (-?[0-9.]+)$/\1/p' "$work/sta_$corner.log")
    if [ "$status" -ne 0 ] || [ -z "$value" ] || grep -q '^Error' "$work/sta_$corner.log"; then
        tail -10 "$work/sta_$corner.log"
        echo "ctrl_flow: timing at the $corner corner failed, see $work/sta_$corner.log"
        exit 1
    fi
    slack[$corner]=$value
done

# count detailed routing's violations
report="$reports/5_route_drc.rpt"
route_log="$logs/5_2_route.log"
[ -f "$report" ] || { echo "ctrl_flow: $report is missing"; exit 1; }
[ -f "$route_log" ] || { echo "ctrl_flow: $route_log is missing"; exit 1; }
violations=$(grep -c '^violation type' "$report" || true)
logged=$(sed -nE 's/.*Number of violations = ([0-9]+).*/\1/p' "$route_log" | tail -1)
if [ -z "$logged" ]; then
    echo "ctrl_flow: $route_log gives no violation count"
    exit 1
fi
if [ "$logged" -ne "$violations" ]; then
    echo "ctrl_flow: $report lists $violations violations, $route_log counts $logged"
    exit 1
fi
echo "ctrl_flow: detailed routing report $report"

echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "route_violations = $violations"
echo "ctrl_flow: done in $(( $(date +%s) - start )) s"
