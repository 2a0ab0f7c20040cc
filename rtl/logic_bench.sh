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

[[ -f $NETLIST ]] || fail "$NETLIST is missing (make logic)"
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
value=
simulate self_check failures \
    rtl/vaslo_logic_tb.sv rtl/vaslo_logic_ref.sv rtl/vaslo_logic.sv
failures=$value

simulate reset_rtl unknown_outputs \
    rtl/vaslo_logic_reset_tb.sv rtl/vaslo_logic.sv
unknown_rtl=$value

# The testbench is read first so that its timescale also covers the netlist.
simulate reset_gates unknown_outputs \
    -DFUNCTIONAL -DUNIT_DELAY=#1 \
    rtl/vaslo_logic_reset_tb.sv "$NETLIST" \
    "$KIT_MODELS/primitives.v" "$KIT_MODELS/sky130_fd_sc_hd.v"
unknown_gates=$value

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
echo "failures = $failures"
echo "unknown_outputs = $((unknown_rtl + unknown_gates))"
