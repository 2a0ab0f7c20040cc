#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic_bench.sh : logic testbenches in Icarus, RTL and gates
# ----------------------------------------------------------------------------
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT is not set}"
KIT_MODELS="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
NETLIST=build/logic/vaslo_logic.v
LIMIT=120

fail() {
    echo "logic_bench: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Work folder
# ----------------------------------------------------------------------------
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work="$SIGNOFF_DIR"
    mkdir -p "$work"
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

[[ -f $NETLIST ]] || fail "$NETLIST, the flow's final netlist, is missing (make logic)"
for model in primitives.v sky130_fd_sc_hd.v; do
    [[ -f $KIT_MODELS/$model ]] || fail "$KIT_MODELS/$model is missing"
done

# ----------------------------------------------------------------------------
# Compile and run one testbench
# ----------------------------------------------------------------------------
# simulate NAME FIGURE FLAGS_AND_SOURCES... sets value to the number on the
# log's last line, which must read "FIGURE = N".
simulate() {
    local name=$1 figure=$2
    shift 2

    if ! timeout "$LIMIT" iverilog -g2012 -o "$work/$name.vvp" "$@" >"$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log" >&2
        fail "$name: compile failed"
    fi

    if ! timeout "$LIMIT" vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1; then
        tail -n 20 "$work/$name.log" >&2
        fail "$name: simulation failed or timed out"
    fi

    local last
    last=$(tail -n 1 "$work/$name.log")
    if [[ ! $last =~ ^$figure\ =\ ([0-9]+)$ ]]; then
        tail -n 20 "$work/$name.log" >&2
        fail "$name: no closing '$figure = N' line"
    fi
    value=${BASH_REMATCH[1]}

    echo "---- $name ----"
    sed '$d' "$work/$name.log"
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
# The gate runs hold the flow's final netlist with 10 ps a cell, so the clock
# tree, register and output buffer settle well inside the testbench's 1 ns
# read after CK fall. The testbench is read first so that its timescale also
# covers the netlist.
gates=(-DFUNCTIONAL -DUNIT_DELAY=#0.01 "$NETLIST"
       "$KIT_MODELS/primitives.v" "$KIT_MODELS/sky130_fd_sc_hd.v")

value=
simulate self_check_rtl failures \
    rtl/vaslo_logic_tb.sv rtl/vaslo_logic_ref.sv rtl/vaslo_logic.sv
failures_rtl=$value

simulate self_check_gates failures \
    rtl/vaslo_logic_tb.sv rtl/vaslo_logic_ref.sv "${gates[@]}"
failures_gates=$value

simulate reset_rtl unknown_outputs \
    rtl/vaslo_logic_reset_tb.sv rtl/vaslo_logic.sv
unknown_rtl=$value

simulate reset_gates unknown_outputs \
    rtl/vaslo_logic_reset_tb.sv "${gates[@]}"
unknown_gates=$value

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
echo "failures = $((failures_rtl + failures_gates))"
echo "unknown_outputs = $((unknown_rtl + unknown_gates))"
