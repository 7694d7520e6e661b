#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
derate_pct=5

# ABC hangs when TERM is unset or dumb, as it is in CI, and TMPDIR is a long path.
export TMPDIR=/tmp

fail() {
    echo "$1" >&2
    exit 1
}

flow_make() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        MAKE_TRACKS="$work/tracks.tcl" FASTROUTE_TCL="$work/fastroute.tcl" \
        NUM_CORES="${NUM_CORES:-2}" "$@"
}

rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work"
platform=$FLOW_HOME/platforms/ihp-sg13g2
[[ -f $platform/make_tracks.tcl ]] || fail "no IHP SG13G2 platform under $FLOW_HOME"

# ROUTING GRID
# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows), and routing then took
# three times as long. Metal1 to Metal5 get the cell pitches, and global routing gets more room.
{
    for layer in Metal1 Metal2 Metal3 Metal4 Metal5; do
        echo "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
    done
    grep TopMetal "$platform/make_tracks.tcl"
} > "$work/tracks.tcl"
cat > "$work/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# FLOW
flow_make finish > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    fail "flow failed, see $work/flow.log"
}
results=$work/results/ihp-sg13g2/renda/base
logs=$work/logs/ihp-sg13g2/renda/base
for file in "$results/6_final.odb" "$results/6_final.spef"; do
    [[ -s $file ]] || fail "the flow left no $file"
done

# TIMING
# Each corner is timed in its own session on the flow's extracted parasitics, with the derate
# applied here so that the figure is the one used.
cat > "$work/corner.tcl" <<'TCL'
foreach liberty $::env(LIBERTY) {
    read_liberty $liberty
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early [expr {1 - $::env(DERATE_PCT) / 100.0}]
set_timing_derate -late [expr {1 + $::env(DERATE_PCT) / 100.0}]
read_spef $::env(RESULTS)/6_final.spef
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "figure setup [sta::worst_slack -max]"
puts "figure hold [sta::worst_slack -min]"
puts "figure period [get_property [get_clocks clk] period]"
TCL

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
declare -A worst
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$(flow_make -s "print-$variable" | sed -n "s/^$variable: //p")
    [[ -n $liberty ]] || fail "the flow names no $variable"
    RESULTS=$results LIBERTY=$liberty SDC=$root/flow/constraint.sdc DERATE_PCT=$derate_pct \
        openroad -no_init -no_splash -exit "$work/corner.tcl" > "$work/timing_$corner.log" 2>&1 ||
        fail "timing failed at the $corner corner, see $work/timing_$corner.log"
    for key in setup hold period; do
        value=$(awk -v key="$key" '$1 == "figure" && $2 == key { print $3 }' "$work/timing_$corner.log")
        # An unconstrained design reports an infinite slack, which must not pass.
        if ! [[ $value =~ $number ]] || awk -v v="$value" 'BEGIN { exit !(v <= -1e6 || v >= 1e6) }'; then
            fail "no $key figure at the $corner corner, see $work/timing_$corner.log"
        fi
        worst[$key]=$(awk -v a="${worst[$key]:-}" -v b="$value" -v key="$key" 'BEGIN {
            if (a == "") print b
            else if (key == "period") print (b + 0 > a + 0) ? b : a
            else print (b + 0 < a + 0) ? b : a
        }')
    done
done

# ROUTE CHECKS
cat > "$work/checks.tcl" <<'TCL'
read_db $::env(RESULTS)/6_final.odb
puts "figure antenna [check_antennas -report_file $::env(REPORT)]"
TCL
RESULTS=$results REPORT=$work/antennas.rpt \
    openroad -no_init -no_splash -exit "$work/checks.tcl" > "$work/checks.log" 2>&1 ||
    fail "the antenna check failed, see $work/checks.log"
antenna=$(awk '$1 == "figure" && $2 == "antenna" { print $3 }' "$work/checks.log")
figures=$(python3 - "$logs" <<'PY'
import json, sys
route = json.load(open(f"{sys.argv[1]}/5_2_route.json"))
final = json.load(open(f"{sys.argv[1]}/6_report.json"))
print(route["detailedroute__route__drc_errors"],
      final["finish__design__instance__count__stdcell"],
      final["finish__design__instance__area__stdcell"])
PY
) || fail "the flow's route or final metrics are missing in $logs"
read -r route cells area <<< "$figures"
for value in "$antenna" "${route:-}" "${cells:-}" "${area:-}"; do
    [[ $value =~ ^[0-9]+(\.[0-9]+)?$ ]] || fail "a route or area figure is missing, see $work/checks.log and $logs"
done

# FIGURES
echo "setup_slack_ns = ${worst[setup]}"
echo "hold_slack_ns = ${worst[hold]}"
echo "period_ns = ${worst[period]}"
echo "derate_pct = $derate_pct"
echo "route_violations = $route"
echo "antenna_violations = $antenna"
echo "cells = $cells"
echo "area_um2 = $area"
