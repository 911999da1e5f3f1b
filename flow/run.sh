#!/usr/bin/env bash
# The flow bench: thocs_logic from rtl/ through the stock OpenROAD flow on sky130hd, the routed design timed at
# the slow and fast corners, and the figures printed. Every run builds afresh, in $SIGNOFF_DIR when signoff
# gives one and in build/flow otherwise, and reads nothing that an earlier run left.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow=$root/flow

# The bench holds two of the machine's core tokens from start to end, and as many as the build has threads while
# it routes. Synthesis, placement and the clock tree run on two threads at most, and global and detailed routing
# on every thread.
threads=$(sed -n 's/^export NUM_CORES = \([0-9]*\)$/\1/p' "$flow/config.mk")
[[ -n $threads ]] || { echo "flow: no NUM_CORES in $flow/config.mk" >&2; exit 1; }
placing=2
((threads >= placing)) || { echo "flow: NUM_CORES in $flow/config.mk is under $placing" >&2; exit 1; }
if [[ -z ${FLOW_TOKENS_HELD:-} ]]; then
    FLOW_TOKENS_HELD=$placing exec python3 "$root/thocs/cores.py" --count "$placing" -- bash "${BASH_SOURCE[0]}" "$@"
fi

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
    local orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$build")
    ( cd "$build" && unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES && export TMPDIR=/tmp && {
        "${orfs[@]}" cts && python3 "$root/thocs/cores.py" --count $((threads - placing)) -- "${orfs[@]}"
    } > "$build/flow.log" 2>&1 ) || { echo "flow: the flow stopped, see $build/flow.log" >&2; return 1; }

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
    "$build/flow.log" "$build/load.txt"
mkdir -p "$build"

# the one-minute load average every 10 s while the build runs
cut -d ' ' -f 1 /proc/loadavg > "$build/load.txt"
while sleep 10; do cut -d ' ' -f 1 /proc/loadavg; done >> "$build/load.txt" 2> /dev/null &
sampler=$!
TIMEFORMAT='%R %U %S'
built=0
{ time run_flow 2>&3; } 3>&2 2> "$build/times.txt" || built=$?
kill "$sampler"
wait "$sampler" 2> /dev/null || true
cut -d ' ' -f 1 /proc/loadavg >> "$build/load.txt"
((built == 0)) || fail "the build failed, see $build/flow.log and the timing logs beside it"

python3 "$flow/figures.py" --slow "$build/timing_slow.rpt" --fast "$build/timing_fast.rpt" \
    --drc "$reports/5_route_drc.rpt" --times "$build/times.txt" \
    --route-log "$build/logs/sky130hd/thocs_logic/base/5_2_route.log" --load "$build/load.txt" \
    --synthesis "$reports/synth_stat.txt"
