#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the root of the PDK}"
work=$(pwd)/build/flow
cores=${FLOW_CORES:-2}
results=$work/results/sky130hd/naha_controller/base
reports=$work/reports/sky130hd/naha_controller/base
logs=$work/logs/sky130hd/naha_controller/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# STOCK FLOW
# The work folder is emptied first, so that make can never skip a step on old results.
rm -rf "$work"
mkdir -p "$work/signoff"
make -C "$FLOW_HOME" DESIGN_CONFIG="$(pwd)/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
    >"$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "the stock flow failed, log in $work/flow.log"; exit 1; }

# TIMING AT EACH CORNER
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    FLOW_RESULTS=$results FLOW_LIBERTY=$liberty FLOW_TIMING_OUT=$work/signoff/$corner \
        openroad -no_init -threads 1 -exit flow/timing.tcl >"$work/signoff/$corner.log" 2>&1 \
        || { cat "$work/signoff/$corner.log"; echo "timing at $corner failed"; exit 1; }
done

# ANTENNA AND UNROUTED NETS
FLOW_RESULTS=$results FLOW_CHECKS_OUT=$work/signoff/checks \
    openroad -no_init -threads 1 -exit flow/checks.tcl >"$work/signoff/checks.log" 2>&1 \
    || { cat "$work/signoff/checks.log"; echo "antenna and routing checks failed"; exit 1; }

# FIGURES
python3 -m naha_column.flow_report \
    --drc-report "$reports/5_route_drc.rpt" --route-metrics "$logs/5_2_route.json" \
    --checks-log "$work/signoff/checks.log" \
    --timing-log slow="$work/signoff/slow.log" --timing-log fast="$work/signoff/fast.log"
