#!/bin/sh
# Encoder flow

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow/encoder}
cores=${NUM_CORES:-2}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# clear what an earlier run left
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/objects" "$work/logs" "$work/reports" "$work/results" "$work/flow.log" "$work/judge.log"

# place and route
echo "encoder_flow: running the flow on $cores cores in $work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/encoder/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "encoder_flow: the flow failed, see $work/flow.log"
    exit 1
fi
echo "encoder_flow: the flow finished"

# time and count violations from the routed database
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
ENCODER_RESULTS=$work/results/sky130hd/encoder/base \
ENCODER_LOGS=$work/logs/sky130hd/encoder/base \
ENCODER_SDC=$root/flow/encoder/constraint.sdc \
SLOW_LIB_FILES=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
FAST_LIB_FILES=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    openroad -exit -no_init -threads 1 "$root/flow/encoder/judge.tcl" > "$work/judge.log" 2>&1 || {
    cat "$work/judge.log"
    echo "encoder_flow: the timing check failed"
    exit 1
}
grep '^encoder_flow:' "$work/judge.log"

# print the figures, and fail if any is missing
for figure in setup_slack_ns hold_slack_ns violations; do
    grep -E "^$figure = -?[0-9.]+$" "$work/judge.log" || {
        echo "encoder_flow: no $figure in $work/judge.log"
        exit 1
    }
done
