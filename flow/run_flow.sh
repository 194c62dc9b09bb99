#!/bin/sh
# Usage: flow/run_flow.sh [WORK_DIR], from the project root. The default is $SIGNOFF_DIR.
set -eu

work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
    echo "usage: $0 WORK_DIR" >&2
    exit 2
fi
root=$(pwd)
mkdir -p "$work"
work=$(cd "$work" && pwd)
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export FLOW_RESULTS="$work/results/sky130hd/pentac_encoder/base"
export FLOW_SDC="$root/flow/pentac_encoder.sdc"

# STOCK FLOW
# ORFS prints name = value lines of its own, so its output goes to a log, and a failure
# shows the log's tail.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PENTAC_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "error: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# SIGN-OFF TIMING
# One session for each corner, with its Liberty alone, on the routed design and its SPEF.
for corner in slow fast; do
    case $corner in
        slow) export TIMING_LIBERTY="$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib" ;;
        fast) export TIMING_LIBERTY="$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib" ;;
    esac
    export TIMING_OUT="$work/timing_$corner.txt"
    rm -f "$TIMING_OUT"
    if ! openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "error: timing at the $corner corner failed, see $work/timing_$corner.log" >&2
        exit 1
    fi
done

python3 -m pentac.encoder "$work"
