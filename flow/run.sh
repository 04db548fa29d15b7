#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : stock flow and routed timing of telvane_ctrl
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"

# ----------------------------------------------------------------------------
# Flow, synthesis to detailed routing and extraction
# ----------------------------------------------------------------------------
# The flow's own files are cleared so that every step runs again from the RTL.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
logs=$work/logs/sky130hd/telvane_ctrl/base
reports=$work/reports/sky130hd/telvane_ctrl/base
results=$work/results/sky130hd/telvane_ctrl/base

make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    "$logs/6_report.log" > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Routed timing, one corner at a time
# ----------------------------------------------------------------------------
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sky130_fd_sc_hd__ss_n40C_1v28.lib ;;
        fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v56.lib ;;
    esac
    LIBERTY=$liberty NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
    SDC=$root/flow/constraint.sdc REPORT=$work/timing_$corner.rpt \
        sta -no_init -no_splash -exit "$root/flow/timing.tcl" \
        > "$work/sta_$corner.log" 2>&1 || {
        tail -n 20 "$work/sta_$corner.log" >&2
        echo "timing failed at $corner, see $work/sta_$corner.log" >&2
        exit 1
    }
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
python3 "$root/flow/figures.py" \
    --timing "$work/timing_slow.rpt" "$work/timing_fast.rpt" \
    --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
