#!/usr/bin/env bash
# The flow bench: thocs_logic from rtl/ through the stock OpenROAD flow on sky130hd, the routed design timed at
# the slow and fast corners, and the figures printed.
#
#   flow/run.sh               the bench: builds unless a finished build of the same sources is in build/flow,
#                             then prints that build's figures
#   flow/run.sh --background  starts the build alone in the background and returns at once
#
# The build is the longest job of a check, so `make check` starts it with --background before the tests and the
# other benches, and the bench, which signoff reaches later, waits for it. Both hold build/flow.lock while they
# build, and a build ends with build/flow/status, the hash of the sources it was made from and its exit code.
# A build of other sources is never read: the bench builds again. A failed build of these sources fails the bench.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow=$root/flow
build=$root/build/flow
lock=$root/build/flow.lock
status=$build/status
results=$build/results/sky130hd/thocs_logic/base
reports=$build/reports/sky130hd/thocs_logic/base
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

fail() {
    echo "flow: $*" >&2
    exit 1
}

for tool in make yosys openroad python3 flock sha256sum; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[[ -f $FLOW_HOME/Makefile ]] || fail "no OpenROAD-flow-scripts Makefile in $FLOW_HOME"

# what the routed design and its timing are made from
sources_hash() {
    (cd "$root" && LC_ALL=C sha256sum rtl/*.sv flow/config.mk flow/thocs_logic.sdc flow/*.tcl flow/run.sh) \
        | sha256sum | cut -d' ' -f1
}

run_flow() {
    # yosys-abc hangs with a long TMPDIR
    ( cd "$build" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" \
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

# the build, with the lock already held; a stale report must never stand in for this run's, so it starts empty
build_flow() {
    local hash code=0
    hash=$(sources_hash)
    rm -rf "$build"
    mkdir -p "$build"
    TIMEFORMAT='%R %U %S'
    { time run_flow 2>&3; } 3>&2 2> "$build/times.txt" || code=1
    echo "$hash $code" > "$status"
    return $code
}

mkdir -p "$root/build"
case ${1:-} in
    --background)
        exec 9> "$lock"
        flock 9
        # the build inherits the locked descriptor, so the lock is held until it ends
        nohup bash "$0" --locked > "$root/build/flow_build.log" 2>&1 < /dev/null &
        echo "flow: building in the background (process $!), log in build/flow_build.log"
        exit 0
        ;;
    --locked)
        build_flow
        exit
        ;;
    "") ;;
    *) fail "unknown option $1" ;;
esac

exec 9> "$lock"
flock 9
if [[ ! -f $status || $(cut -d' ' -f1 "$status") != "$(sources_hash)" ]]; then
    build_flow || fail "the build failed, see $build/flow.log and the timing logs beside it"
elif [[ $(cut -d' ' -f2 "$status") != 0 ]]; then
    fail "the build of these sources failed, see build/flow_build.log and $build/flow.log"
fi

python3 "$flow/figures.py" --slow "$build/timing_slow.rpt" --fast "$build/timing_fast.rpt" \
    --drc "$reports/5_route_drc.rpt" --times "$build/times.txt" \
    --route-log "$build/logs/sky130hd/thocs_logic/base/5_2_route.log"
