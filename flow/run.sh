#!/usr/bin/env bash
# The flow bench: thocs_logic from rtl/ through the stock OpenROAD flow on sky130hd, the routed design timed at
# the slow and fast corners, and the figures printed. Every run builds afresh, in $SIGNOFF_DIR when signoff
# gives one and in build/flow otherwise, and reads nothing that an earlier run left.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow=$root/flow
build=${SIGNOFF_DIR:-$root/build/flow}
results=$build/results/sky130hd/thocs_logic/base
reports=$build/reports/sky130hd/thocs_logic/base
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

fail() {
    echo "flow: $*" >&2
    exit 1
}

[[ $# == 0 ]] || fail "no options are taken"
for tool in make yosys openroad python3; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[[ -f $FLOW_HOME/Makefile ]] || fail "no OpenROAD-flow-scripts Makefile in $FLOW_HOME"

run_flow() {
    # yosys-abc hangs with a long TMPDIR. The flow's Makefile is not safe in parallel, and under make check the
    # outer make's -j2 and job server would reach it through MAKEFLAGS, so those are cleared.
    ( cd "$build" && unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES \
        && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" \
        WORK_HOME="$build" > "$build/flow.log" 2>&1 ) || { echo "flow: the flow stopped, see $build/flow.log" >&2; return 1; }

    for corner in slow fast; do
        case $corner in
            slow) liberty=$cells/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
            fast) liberty=$cells/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
        esac
        FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
            FLOW_SDC=$flow/thocs_logic.sdc FLOW_REPORT=$build/timing_$corner.rpt \
            openroad -no_init -no_splash -exit "$flow/timing.tcl" > "$build/timing_$corner.log" 2>&1 \
            || { echo "flow: timing at the $corner corner failed, see $build/timing_$corner.log" >&2; return 1; }
    done
}

# a stale report must never stand in for this run's, so the folder starts empty
rm -rf "$build/results" "$build/reports" "$build/logs" "$build/objects" "$build"/timing_* "$build/times.txt" \
    "$build/flow.log"
mkdir -p "$build"
TIMEFORMAT='%R %U %S'
{ time run_flow 2>&3; } 3>&2 2> "$build/times.txt" \
    || fail "the build failed, see $build/flow.log and the timing logs beside it"

python3 "$flow/figures.py" --slow "$build/timing_slow.rpt" --fast "$build/timing_fast.rpt" \
    --drc "$reports/5_route_drc.rpt" --times "$build/times.txt" \
    --route-log "$build/logs/sky130hd/thocs_logic/base/5_2_route.log"
