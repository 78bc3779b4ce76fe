#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/cal_fsm/base
reports=$work/reports/sky130hd/cal_fsm/base
logs=$work/logs/sky130hd/cal_fsm/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# flow
# The flow's make rules do not follow config.mk or the hook scripts, so every run starts afresh.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$SECONDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "the flow failed; its log is $work/flow.log" >&2
    exit 1
fi
flow_seconds=$((SECONDS - start))

# timing, one corner at a time
for corner in slow fast; do
    case $corner in
        slow) view=ss_n40C_1v60 ;;
        fast) view=ff_n40C_1v95 ;;
    esac
    if ! TIMING_CORNER=$corner \
        TIMING_LIBERTY=$liberty/sky130_fd_sc_hd__$view.lib \
        TIMING_ODB=$results/6_final.odb \
        TIMING_SPEF=$results/6_final.spef \
        TIMING_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1; then
        tail -n 20 "timing_$corner.log" >&2
        echo "timing at the $corner corner failed; its log is $work/timing_$corner.log" >&2
        exit 1
    fi
done

# figures
PYTHONPATH=$root/python python3 -m erdrive_flow.figures \
    --route-drc "$reports/5_route_drc.rpt" \
    --route-log "$logs/5_2_route.log" \
    --final-metrics "$logs/6_report.json" \
    --timing "$work/timing_slow.log" "$work/timing_fast.log"
echo "flow_time_s = $flow_seconds"
