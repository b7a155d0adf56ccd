#!/usr/bin/env bash
# dufband control logic bench runner
#
# Builds tests/ctrl/ctrl_tb.sv with Verilator around the control logic and the
# macro's real-number model, runs it and prints its "failures = N". It works
# in $SIGNOFF_DIR when signoff runs it, else in build/ctrl_tb. It exits
# non-zero when the bench can't be built or run, or prints no failure count;
# a count above zero is a figure, not an error.
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$(pwd)
work="${SIGNOFF_DIR:-$root/build/ctrl_tb}"
mkdir -p "$work"

# build the bench, giving the RTL the model's timescale
echo "ctrl_tb: building in $work"
start=$(date +%s)
if ! verilator --binary --timing -j 2 --timescale 1ns/1ps --top-module ctrl_tb \
        --Mdir "$work/obj" -o ctrl_tb "+incdir+$root/model" \
        "$root/rtl/dufband_ctrl.sv" "$root/model/dufband_mixer.sv" "$root/tests/ctrl/ctrl_tb.sv" \
        > "$work/build.log" 2>&1; then
    tail -20 "$work/build.log"
    echo "ctrl_tb: build failed, see $work/build.log"
    exit 1
fi
echo "ctrl_tb: built in $(( $(date +%s) - start )) s"

# run the bench
status=0
"$work/obj/ctrl_tb" > "$work/sim.log" 2>&1 || status=$?
grep '^ctrl_tb:' "$work/sim.log" || true
if [ "$status" -ne 0 ]; then
    tail -5 "$work/sim.log"
    echo "ctrl_tb: the bench stopped with status $status"
    exit 1
fi

# pass on the failure count
count=$(grep -E '^failures = [0-9]+$' "$work/sim.log" | tail -1 || true)
if [ -z "$count" ]; then
    echo "ctrl_tb: the bench printed no failure count, see $work/sim.log"
    exit 1
fi
echo "$count"
