#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# report.sh : final slack, routing and DRC of the logic's flow
# ----------------------------------------------------------------------------
set -euo pipefail

fail() {
    echo "error: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Folders
# ----------------------------------------------------------------------------
# The build runs the flow once (make logic), and this testbench judges that
# run in its own folder.
flow=$PWD/build/flow/orfs
run=${SIGNOFF_DIR:-build/flow/report}
mkdir -p "$run"
run=$(cd "$run" && pwd)
rm -f "$run/drc.gds" "$run/drc.lyrdb"

results=$flow/results/sky130hd/vaslo_logic/base
reports=$flow/reports/sky130hd/vaslo_logic/base
logs=$flow/logs/sky130hd/vaslo_logic/base

# ----------------------------------------------------------------------------
# Final layout and netlist
# ----------------------------------------------------------------------------
for file in 6_final.odb 6_final.gds 6_final.spef 6_final.v; do
    [[ -f $results/$file ]] || fail "$results/$file is missing (make logic)"
done
[[ -f $reports/7_slack.txt ]] || fail "no final timing in $reports (make logic)"

# Every testbench simulates the netlist that the flow drew.
cmp -s "$results/6_final.v" build/logic/vaslo_logic.v \
    || fail "build/logic/vaslo_logic.v is not the flow's final netlist"

# OpenSTA skips an SDC line that it can't apply with a warning alone.
if grep -l '\[WARNING STA-' "$logs"/*.log >&2; then
    fail "the flow read the constraints with warnings"
fi

# ----------------------------------------------------------------------------
# Final slack, slow and fast
# ----------------------------------------------------------------------------
timing=$logs/7_timing.log
[[ -f $timing ]] || fail "no final timing log $timing"
if grep -E '\[(WARNING|ERROR)' "$timing" >&2; then
    fail "final timing warned, see $timing"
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
