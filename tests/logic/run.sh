#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  trim search testbench and reset test in Icarus
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."

KIT_VERILOG="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_MODELS=("$KIT_VERILOG/primitives.v" "$KIT_VERILOG/sky130_fd_sc_hd.v")
RTL=(rtl/hebo_trim_top.sv rtl/hebo_trim.sv)
GATES=build/synth/hebo_trim.v
WORK="${SIGNOFF_DIR:-build/logic}"

fail() {
    echo "error: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

# simulate NAME TOP SOURCES...
simulate() {
    local name=$1 top=$2
    shift 2
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s "$top" -o "$WORK/$name.vvp" \
        "$@" model/hebo_detector.sv "${KIT_MODELS[@]}" >"$WORK/$name.compile.log" 2>&1 \
        || { cat "$WORK/$name.compile.log"; fail "$name does not compile"; }
    vvp -n "$WORK/$name.vvp" >"$WORK/$name.log" 2>&1 \
        || { cat "$WORK/$name.log"; fail "$name stopped with an error"; }
}

# summary NAME KEY: the count on the one line "KEY = N" of the log
summary() {
    local lines
    lines=$(grep -E "^$2 = [0-9]+$" "$WORK/$1.log" || true)
    [ "$(printf '%s' "$lines" | grep -c .)" = 1 ] || fail "$1 printed no single '$2' line"
    echo "${lines##* }"
}

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
for file in "${KIT_MODELS[@]}"; do
    [ -f "$file" ] || fail "missing kit model: $file"
done
[ -f "$GATES" ] || fail "no gate-level netlist $GATES (make synth)"
for source in "${RTL[@]}"; do
    [ "$GATES" -nt "$source" ] || fail "$GATES is older than $source (make synth)"
done
mkdir -p "$WORK"

simulate trim_search trim_search_tb tests/logic/trim_search_tb.sv "${RTL[@]}"
simulate reset_rtl trim_reset_tb tests/logic/trim_reset_tb.sv "${RTL[@]}"
simulate reset_gates trim_reset_tb tests/logic/trim_reset_tb.sv "$GATES"

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

searches=$(summary trim_search searches)
checks=$(summary trim_search checks)
failures=$(summary trim_search failures)
samples_rtl=$(summary reset_rtl samples)
unknown_rtl=$(summary reset_rtl unknown_outputs)
samples_gates=$(summary reset_gates samples)
unknown_gates=$(summary reset_gates unknown_outputs)

grep -E '^FAIL ' "$WORK/trim_search.log" || true
grep -E '^UNKNOWN ' "$WORK/reset_rtl.log" | sed 's/^/rtl: /' || true
grep -E '^UNKNOWN ' "$WORK/reset_gates.log" | sed 's/^/gates: /' || true

echo "searches = $searches"
echo "checks = $checks"
echo "failures = $failures"
echo "samples_rtl = $samples_rtl"
echo "samples_gates = $samples_gates"
echo "unknown_outputs_rtl = $unknown_rtl"
echo "unknown_outputs_gates = $unknown_gates"
echo "unknown_outputs = $((unknown_rtl + unknown_gates))"
