#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : stock flow of the logic, final slack and DRC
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
run=${SIGNOFF_DIR:-build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
work=$run/orfs
rm -rf "$work" "$run/drc.gds" "$run/drc.lyrdb"

results=$work/results/sky130hd/vaslo_logic/base
reports=$work/reports/sky130hd/vaslo_logic/base
logs=$work/logs/sky130hd/vaslo_logic/base

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

# ----------------------------------------------------------------------------
# Flow to the final layout
# ----------------------------------------------------------------------------
"${orfs[@]}" > "$run/flow.log" 2>&1 || fail "flow stopped, see $run/flow.log"
[[ -f $results/6_final.odb && -f $results/6_final.gds && -f $results/6_final.spef ]] \
    || fail "final layout incomplete in $results"

# OpenSTA skips an SDC line that it can't apply with a warning alone.
if grep -l '\[WARNING STA-' "$logs"/*.log >&2; then
    fail "the flow read the constraints with warnings"
fi

# ----------------------------------------------------------------------------
# Final slack, slow and fast
# ----------------------------------------------------------------------------
"${orfs[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing \
    > "$run/timing.log" 2>&1 || fail "timing stopped, see $run/timing.log"
if grep -E '\[(WARNING|ERROR)' "$run/timing.log" >&2; then
    fail "final timing warned, see $run/timing.log"
fi

number='^-?[0-9]+\.[0-9]+$'
setup=$(awk '$1 == "setup" { print $2 }' "$reports/7_slack.txt")
hold=$(awk '$1 == "hold" { print $2 }' "$reports/7_slack.txt")
t_setup=$(awk '$1 == "t_setup" { print $2 }' "$reports/7_slack.txt")
[[ $setup =~ $number && $hold =~ $number && $t_setup =~ $number ]] \
    || fail "unreadable $reports/7_slack.txt"

# ----------------------------------------------------------------------------
# Router violations
# ----------------------------------------------------------------------------
[[ -f $reports/5_route_drc.rpt ]] || fail "no router report"
routed=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
router_said=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.$/\1/p' \
    "$logs/5_2_route.log" | tail -n 1)
[[ -n $router_said && $router_said == "$routed" ]] \
    || fail "router log ($router_said) and report ($routed) disagree"

# ----------------------------------------------------------------------------
# DRC of the final GDS
# ----------------------------------------------------------------------------
# The flow streams the block's own ports as pin shapes alone (datatype 16), so
# they are copied onto the drawing layers before the kit's deck runs. Without
# this a port reached by a single via reads as a metal area error.
python3 - "$results/6_final.gds" "$run/drc.gds" <<'EOF' || fail "GDS copy failed"
import sys
import gdstk

library = gdstk.read_gds(sys.argv[1])
(top,) = library.top_level()
for shape in [p for p in top.polygons if p.datatype == 16 and 67 <= p.layer <= 72]:
    top.add(gdstk.Polygon(shape.points, shape.layer, 20))
library.write_gds(sys.argv[2])
EOF

klayout -b -zz -r "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" \
    -rd input="$run/drc.gds" -rd top_cell=vaslo_logic -rd report="$run/drc.lyrdb" \
    -rd feol=true -rd beol=true -rd offgrid=true -rd thr=1 \
    > "$run/drc.log" 2>&1 || fail "KLayout DRC stopped, see $run/drc.log"

markers=$(python3 - "$run/drc.lyrdb" <<'EOF'
import sys
import xml.etree.ElementTree as ElementTree

report = ElementTree.parse(sys.argv[1]).getroot()
rules = [rule.findtext("name").strip("'") for rule in report.findall("categories/category")]
front_end = any(rule.startswith("poly.") for rule in rules)
back_end = any(rule.startswith("m5.") for rule in rules)
if report.findtext("top-cell") != "vaslo_logic" or not (front_end and back_end):
    sys.exit("front-end or back-end rules missing from the report")
items = report.findall("items/item")
for item in items:
    print(item.findtext("category"), item.findtext("values/value"), file=sys.stderr)
print(len(items))
EOF
) || fail "unreadable $run/drc.lyrdb"
[[ $markers =~ ^[0-9]+$ ]] || fail "unreadable marker count"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "t_setup_slack_ns = $t_setup"
echo "violations = $((routed + markers))"
