#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
mkdir -p "$work"

fail() {
    echo "combiner_flow: $*" >&2
    exit 1
}

# FLOW
export COMBINER_ROOT=$root
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
}
results=$work/results/sky130hd/combiner/base
logs=$work/logs/sky130hd/combiner/base

# ROUTE VIOLATIONS
route_log=$logs/5_2_route.log
[ -f "$route_log" ] || fail "no route log at $route_log"
count_line=$(grep "Number of violations" "$route_log" | tail -n 1) ||
    fail "no \"Number of violations\" line in $route_log"
violations=${count_line##* }
violations=${violations%.}
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in \"$count_line\""
echo "route_violations = $violations"

# SLACK AT SLOW AND FAST
# The script is run as a file, because OpenROAD goes on after an error in a script read
# from standard input and reports INF slack without the SDC.
export TIMING_ODB=$results/6_final.odb
export TIMING_SPEF=$results/6_final.spef
export TIMING_SDC=$root/flow/constraint.sdc
for corner in ss_100C_1v60 ff_n40C_1v95; do
    log=$work/sta_$corner.log
    TIMING_LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib \
        openroad -no_init -exit "$root/flow/timing.tcl" > "$log" 2>&1 || {
        tail -n 5 "$log" >&2
        fail "timing at $corner stopped, see $log"
    }
done
cd "$root" && python3 -m shelter.timing "$work"/sta_ss_100C_1v60.log "$work"/sta_ff_n40C_1v95.log
