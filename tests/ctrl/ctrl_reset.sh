#!/usr/bin/env bash
# dufband control logic reset test runner
#
# Runs tests/ctrl/ctrl_reset.v in Icarus on rtl/dufband_ctrl.sv and on the gate
# netlist build/ctrl/dufband_ctrl.v with the kit's cell Verilog, and prints
# "unknown_outputs = N", the sum over both. It works in $SIGNOFF_DIR when
# signoff runs it, else in build/ctrl_reset, and exits non-zero when a view
# can't be compiled or run, or prints no count.
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$(pwd)
work="${SIGNOFF_DIR:-$root/build/ctrl_reset}"
cells="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
netlist="$root/build/ctrl/dufband_ctrl.v"
mkdir -p "$work"

# check the inputs
for file in "$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
    [ -s "$file" ] || { echo "ctrl_reset: $file is missing (run make ctrl)"; exit 1; }
done

# run one view and keep its count
# Icarus prints 'sorry' for the edge-sensitive specify paths of the kit's
# flip-flop cells. It ignores specify blocks without -gspecify, and the logic
# holds no flip-flop.
total=0
run_view() {
    local view=$1
    shift
    echo "ctrl_reset: compiling the $view view"
    if ! iverilog -g2012 -o "$work/ctrl_reset_$view.vvp" "$@" > "$work/compile_$view.log" 2>&1; then
        cat "$work/compile_$view.log"
        echo "ctrl_reset: the $view view does not compile"
        exit 1
    fi
    local status=0
    vvp -n "$work/ctrl_reset_$view.vvp" > "$work/sim_$view.log" 2>&1 || status=$?
    grep '^ctrl_reset:' "$work/sim_$view.log" || true
    if [ "$status" -ne 0 ]; then
        echo "ctrl_reset: the $view view stopped with status $status"
        exit 1
    fi
    local count
    count=$(sed -nE "s/^ctrl_reset: $view unknown_outputs = ([0-9]+)$/\1/p" "$work/sim_$view.log")
    if [ -z "$count" ]; then
        echo "ctrl_reset: the $view view printed no count, see $work/sim_$view.log"
        exit 1
    fi
    total=$((total + count))
}

# test the RTL and the gate netlist
run_view rtl "$root/rtl/dufband_ctrl.sv" "$root/tests/ctrl/ctrl_reset.v"
run_view gate -DGATE "$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" "$root/tests/ctrl/ctrl_reset.v"
echo "unknown_outputs = $total"
