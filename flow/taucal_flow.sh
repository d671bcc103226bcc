#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# taucal_flow.sh  Calibration logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------
# Runs the flow in build/flow and prints the figures read from its reports.
# A missing report or figure fails the script.

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${TAUCAL_FLOW_DIR:-${SIGNOFF_DIR:-$root/build}/flow}
hooks=$work/hooks
reports=$work/reports/ihp-sg13g2/taucal/base
logs=$work/logs/ihp-sg13g2/taucal/base

: "${FLOW_HOME:?FLOW_HOME is not set}"
rm -rf "$work"
mkdir -p "$hooks"

# ------------------------------------------------------------------ hooks
cat > "$hooks/keep_cells.tcl" <<'TCL'
set_dont_touch [get_cells {receiver clock_gate}]
TCL

cat > "$hooks/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL

cat > "$hooks/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# Worst slack of each corner, on the routed design and its extracted SPEF
cat > "$hooks/corner_slack.tcl" <<'TCL'
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set out [open $::env(REPORTS_DIR)/corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $out "setup_slack_${corner}_ns [format %.3f [sta::worst_slack -max -corner $corner]]"
    puts $out "hold_slack_${corner}_ns [format %.3f [sta::worst_slack -min -corner $corner]]"
}
close $out
TCL

# ------------------------------------------------------------------ flow
start=$(date +%s)
flow() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        TAUCAL_ROOT="$root" TAUCAL_HOOKS="$hooks" "$@"
}
flow finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }
flow run RUN_SCRIPT="$hooks/corner_slack.tcl" > "$work/corner_slack.log" 2>&1 ||
    { tail -40 "$work/corner_slack.log"; exit 1; }
end=$(date +%s)
times > "$work/times.txt"

# ------------------------------------------------------------------ figures
figure() {
    local name=$1 file=$2 pattern=$3 value
    test -s "$file" || { echo "missing report $file" >&2; exit 1; }
    value=$(sed -nE "s/$pattern/\1/p" "$file" | tail -1)
    test -n "$value" || { echo "no $name in $file" >&2; exit 1; }
    echo "$name = $value"
}

# The router leaves its report empty when it finds no violation.
drc=$reports/5_route_drc.rpt
test -f "$drc" || { echo "missing report $drc" >&2; exit 1; }
echo "drc_violations = $(grep -c 'violation type:' "$drc" || true)"

figure setup_slack_slow_ns "$reports/corner_slack.rpt" '^setup_slack_slow_ns (.*)$'
figure hold_slack_slow_ns  "$reports/corner_slack.rpt" '^hold_slack_slow_ns (.*)$'
figure setup_slack_fast_ns "$reports/corner_slack.rpt" '^setup_slack_fast_ns (.*)$'
figure hold_slack_fast_ns  "$reports/corner_slack.rpt" '^hold_slack_fast_ns (.*)$'
figure design_area_um2     "$logs/6_report.log"        '^Design area ([0-9.]+) um.*'
echo "flow_wall_s = $((end - start))"

# user plus system time of the flow's processes
awk 'NR == 2 {
    total = 0
    for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] }
    printf "flow_cpu_s = %.0f\n", total
}' "$work/times.txt"
