#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# build.sh : stock flow of the logic and its final timing
# ----------------------------------------------------------------------------
set -euo pipefail

fail() {
    echo "error: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Folders
# ----------------------------------------------------------------------------
root=$PWD
run=build/flow
mkdir -p "$run"
run=$(cd "$run" && pwd)
work=$run/orfs
rm -rf "$work"

results=$work/results/sky130hd/vaslo_logic/base
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

# ----------------------------------------------------------------------------
# Flow to the final layout
# ----------------------------------------------------------------------------
"${orfs[@]}" > "$run/flow.log" 2>&1 || fail "flow stopped, see $run/flow.log"
for file in 6_final.odb 6_final.gds 6_final.spef 6_final.v; do
    [[ -f $results/$file ]] || fail "$results/$file is missing"
done

# ----------------------------------------------------------------------------
# Final slack, slow and fast
# ----------------------------------------------------------------------------
"${orfs[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing \
    > "$run/timing.log" 2>&1 || fail "timing stopped, see $run/timing.log"
echo "flow: final layout and timing in $results"
