#!/bin/bash
# Sequencer RTL to routed block in ORFS (build/flow), then its figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export ILM_ROOT=$root
export ILM_SDC=$root/flow/ilm_sequencer.sdc

rm -rf "$work"
mkdir -p "$work"

# flow and the layout DRC
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish drc >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# routed block at each Liberty corner
export ILM_RESULTS=$work/results/sky130hd/ilm_sequencer/base
for corner in ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95; do
    if ! ILM_LIB=$lib_dir/sky130_fd_sc_hd__$corner.lib ILM_OUT=$work/timing_$corner.txt \
        openroad -no_init -no_splash -exit "$root/flow/timing.tcl" >"$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "run.sh: timing at $corner failed" >&2
        exit 1
    fi
done

# the race bench's tree at the slow corner
if ! ILM_LIB=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib ILM_OUT=$work/race_tree.txt \
    openroad -no_init -no_splash -exit "$root/flow/race_tree.tcl" >"$work/race_tree.log" 2>&1; then
    tail -n 20 "$work/race_tree.log" >&2
    echo "run.sh: timing of the race bench's tree failed" >&2
    exit 1
fi

python3 "$root/scripts/flow_figures.py" "$work"
