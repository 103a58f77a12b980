#!/usr/bin/env bash
# eg_seq from RTL to a routed block on the stock OpenROAD flow
set -euo pipefail

png=
while [ $# -gt 0 ]; do
    case $1 in
        --png) png=$(realpath -m "${2:?--png needs a file}"); shift 2 ;;
        *) echo "usage: flow/eg_seq.sh [--png FILE]" >&2; exit 2 ;;
    esac
done

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
work=$run/orfs
rm -rf "$work"
mkdir -p "$work"

# Run-time hooks named in flow/config.mk
{
    for layer in Metal1 Metal2 Metal3 Metal4 Metal5; do
        echo "make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42"
    done
    grep '^make_tracks TopMetal' "$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl"
} > "$work/make_tracks.tcl"
echo 'filler_placement $::env(FILL_CELLS)' > "$work/fill.tcl"

# Flow
# Make runs in the work folder, so whatever the tools write into their working
# directory stays out of $FLOW_HOME. Qt gets a runtime folder there too.
export XDG_RUNTIME_DIR=$work/runtime
mkdir -m 700 "$XDG_RUNTIME_DIR"
start=$SECONDS
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 all) > "$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log" >&2
    echo "flow failed, see $run/flow.log" >&2
    exit 1
fi
echo "flow took $((SECONDS - start)) s, log in $run/flow.log"

results=$work/results/ihp-sg13g2/eg_seq/base
logs=$work/logs/ihp-sg13g2/eg_seq/base
for file in 6_final.odb 6_final.gds 6_final.v; do
    test -s "$results/$file" || { echo "flow left no $results/$file" >&2; exit 1; }
done
cp "$results/6_final.v" "$run/eg_seq_final.v"
echo "final netlist: $run/eg_seq_final.v"

# Figures
# Detailed routing's own count, and the final report's worst slack over both
# corners after extraction. A slack of 1e30 means that no path was timed.
python3 - "$logs/5_2_route.json" "$logs/6_report.json" <<'EOF'
import json
import math
import sys

route = json.load(open(sys.argv[1]))
final = json.load(open(sys.argv[2]))
figures = {
    "route_violations": route["detailedroute__route__drc_errors"],
    "setup_slack_ns": final["finish__timing__setup__ws"],
    "hold_slack_ns": final["finish__timing__hold__ws"],
    "cells": final["finish__design__instance__count__stdcell"],
    "area_um2": final["finish__design__instance__area__stdcell"],
}
for name, value in figures.items():
    value = float(value)
    if not math.isfinite(value) or abs(value) > 1e6:
        sys.exit(f"{name} reads {value}, which is no result")
    figures[name] = value
if figures["cells"] <= 0:
    sys.exit("the final report counts no cells")
for name, value in figures.items():
    print(f"{name} = {value:g}")
EOF

# Picture of the routed block
if [ -n "$png" ]; then
    "$PYTHON_EXE" - "$results/6_final.gds" "$png" \
        "$FLOW_HOME/platforms/ihp-sg13g2/sg13g2.lyp" <<'EOF'
import sys

import klayout.lay as lay

gds, png, layers = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, 600, round(600 * box.height() / box.width()))
EOF
    echo "picture: $png"
fi

# Sequencer bench on the routed netlist
# The gate-level figures carry a prefix, so they stand beside the RTL bench's.
SIGNOFF_DIR="$run/gate_bench" bash "$root/benches/rtl/run.sh" --netlist "$run/eg_seq_final.v" > "$run/gate_bench.log"
for figure in failures reset_unknowns cases; do
    grep -E "^$figure = [0-9]+$" "$run/gate_bench.log" | sed 's/^/gate_/' | grep . \
        || { echo "gate bench printed no $figure" >&2; exit 1; }
done
