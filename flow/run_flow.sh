#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh  trim logic routed by the OpenROAD flow, with its figures
# ------------------------------------------------------------------------------

set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
config=$root/flow/trim_flow.mk
results=$work/results/sky130hd/hebo_trim/base

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME holds no OpenROAD flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT holds no sky130A"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

orfs() {
    make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$config" \
        WORK_HOME="$work" NUM_CORES=1 "$@"
}

setting() {
    orfs -s "print-$1" | sed -n "s/^$1: //p"
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# Everything from an earlier run is removed first, so a report that the flow
# did not write this time cannot be read.
rm -rf "$work"
mkdir -p "$work"

# The flow's output is kept out of stdout, where the bench reads its figures
orfs finish drc >"$work/flow.log" 2>&1 || fail "the flow failed, see build/flow/flow.log"

# ------------------------------------------------------------------------------
# Timing, one corner per session
# ------------------------------------------------------------------------------
corners=$(setting CORNERS)
[ -n "$corners" ] || fail "no CORNERS in $config"

for corner in $corners; do
    variable=$(echo "$corner" | tr '[:lower:]' '[:upper:]')_LIB_FILES
    liberty=$(setting "$variable")
    [ -f "$liberty" ] || fail "no Liberty for the $corner corner ($variable)"
    TIMING_CORNER=$corner TIMING_LIB=$liberty TIMING_RESULTS=$results \
    TIMING_SDC=$root/flow/hebo_trim.sdc TIMING_OUT=$work/timing_$corner.txt \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/final_timing.tcl" \
        >"$work/timing_$corner.log" 2>&1 || fail "timing failed at $corner, see build/flow/timing_$corner.log"

    # OpenSTA only warns about an SDC name that matches nothing, so any
    # warning from the session stops the bench
    if grep -q '^\[\(WARNING\|ERROR\) ' "$work/timing_$corner.log"; then
        fail "warnings from the timing session at $corner, see build/flow/timing_$corner.log"
    fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
python3 -m measure.flow "$work" $corners
