#!/usr/bin/env bash
# flow/run.sh [WORK]: mgs_ctrl (rtl/mgs_ctrl.sv as it stands) through the stock
# OpenROAD-flow-scripts flow for sky130hd -- synthesis, floorplan, place, CTS, route, final --
# in WORK (default build/ctrl_flow), then the routed block's timing at the slow and fast
# corners and its power at typical, one corner a session (flow/report.tcl), and the comparator
# loop at the slow corner.
# Uses NUM_CORES cores (default 3). Exits non-zero when a step fails.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/ctrl_flow}" && cd "${1:-$root/build/ctrl_flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME (OpenROAD-flow-scripts flow/) is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export PROJECT_ROOT=$root NUM_CORES=${NUM_CORES:-3}
find "$work" -mindepth 1 -delete

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log"; echo "flow: ORFS failed, see $work/flow.log"; exit 1; }

res=$work/results/sky130hd/mgs_ctrl/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx=$PDK_ROOT/sky130A/libs.tech/openlane
# corner  Liberty           extraction rules   (slow: max RC, fast: min RC, typical: nominal)
pids=()
for c in "slow ss_100C_1v60 max" "fast ff_n40C_1v95 min" "typical tt_025C_1v80 nom"; do
    set -- $c
    MGS_CORNER=$1 MGS_LIB=$lib/sky130_fd_sc_hd__$2.lib MGS_RCX=$rcx/rules.openrcx.sky130A.$3.calibre \
    MGS_ODB=$res/6_final.odb MGS_SDC_FILE=$root/flow/mgs_ctrl.sdc MGS_OUT=$work/report_$1.txt \
        openroad -no_init -no_splash -exit -threads 1 "$root/flow/report.tcl" > "$work/report_$1.log" 2>&1 &
    pids+=($!)
done
rc=0
for p in "${pids[@]}"; do wait "$p" || rc=1; done
# the comparator loop at the slow corner: cmp_clk's port, the comparator's decision at its
# limit (comp_delay: at most 2 ns at the slow corners), back to the falling-edge SAR register
MGS_CORNER=loop MGS_CMP_LOOP_NS=2.0 MGS_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
MGS_RCX=$rcx/rules.openrcx.sky130A.max.calibre MGS_ODB=$res/6_final.odb \
MGS_SDC_FILE=$root/flow/mgs_ctrl.sdc MGS_OUT=$work/report_loop.txt \
    openroad -no_init -no_splash -exit -threads 1 "$root/flow/report.tcl" > "$work/report_loop.log" 2>&1 || rc=1
echo "flow: wall $(( $(date +%s) - start )) s, NUM_CORES=$NUM_CORES" | tee "$work/wall.txt"
[ $rc -eq 0 ] || { echo "flow: a corner report failed, see $work/report_*.log"; exit 1; }
