#!/usr/bin/env bash
# Ustov loop logic through the stock flow
set -euo pipefail

usage="usage: flow/run.sh [RUN_FOLDER], from the project's root (default build/flow)"

# Check the set-up
if [ $# -gt 1 ]; then
    echo "flow: $usage" >&2
    exit 2
fi
if [ ! -f flow/config.mk ] || [ ! -f rtl/ustov_cosim.sv ]; then
    echo "flow: run this from the project's root; $usage" >&2
    exit 2
fi
# Default to where this machine kind keeps the stock flow and the kit
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not point at the stock flow (FLOW_HOME='$FLOW_HOME')" >&2
    exit 1
fi
if [ ! -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]; then
    echo "flow: PDK_ROOT holds no sky130_fd_sc_hd liberty (PDK_ROOT='$PDK_ROOT')" >&2
    exit 1
fi

root=$PWD
run_folder=${1:-build/flow}
case "$run_folder" in
    "" | . | ./ | rtl* | flow* | signoff* | tests* | doc* | blocks* | benches* | model* | mk* | scripts* | layout*)
        echo "flow: refusing run folder '$run_folder', which is part of the sources" >&2
        exit 2
        ;;
esac
mkdir -p "$run_folder"
work=$(cd "$run_folder" && pwd)

# Clear what an earlier run left
# Only the flow's own folders for this design go, so a run never reuses a stale step.
for stage in logs objects reports results; do
    rm -rf "$work/$stage/sky130hd/ustov"
done

# Run the flow
echo "flow: synthesis to routed layout in $run_folder, log in $run_folder/flow.log"
status=0
/usr/bin/time -f "%e %U %S" -o "$work/flow.time" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    >"$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed (exit $status), see $run_folder/flow.log" >&2
    exit 1
fi
awk '{ printf "flow: done in %.0f s wall, %.0f s CPU\n", $1, $2 + $3 }' "$work/flow.time"

# Read the figures
/usr/bin/python3 "$root/flow/figures.py" "$work/logs/sky130hd/ustov/base"
