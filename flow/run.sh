#!/bin/bash
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
work=${1:?usage: flow/run.sh RUN_FOLDER}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cores=${NUM_CORES:-1}
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")
results=$work/results/asap7/rx_logic/base

# PLACE AND ROUTE
export TMPDIR=/tmp
"${orfs[@]}" finish

# TIMING
# One corner in each session, with the routed parasitics, because a session that holds both
# corners mixes their latencies on clk750. The libraries are the kit's own lists rather than the
# flow's corner settings, so that a slip in those settings shows here.
for corner in slow fast; do
    kit_corner=$([ "$corner" = slow ] && echo WC || echo BC)
    libraries=$("${orfs[@]}" -s "print-${kit_corner}_NLDM_LIB_FILES" | sed -n "s/^${kit_corner}_NLDM_LIB_FILES: //p")
    TIMING_LIBRARIES=$libraries TIMING_RESULTS=$results LOGIC_SDC=$flow/rx_logic.sdc \
        openroad -exit -no_init -threads "$cores" "$flow/timing.tcl" > "$work/timing_$corner.log" 2>&1
    grep -v -E 'STA-1111|STA-1212' "$work/timing_$corner.log" > "$work/timing_$corner.rpt"
done
