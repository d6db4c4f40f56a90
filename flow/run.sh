#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# abc hangs under a long TMPDIR
export TMPDIR=/tmp

fail() {
    echo "flow: $*" >&2
    exit 1
}

orfs() {
    make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

setting() {
    value=$(orfs "print-$1" | sed -n "s|^$1: ||p")
    [ -n "$value" ] || fail "the flow does not define $1"
    echo "$value"
}

# one value of a name = number line, exactly once in the file
figure() {
    awk -v name="$1" '
        $1 == name && $2 == "=" {
            count++
            value = $3
        }
        END {
            if (count != 1 || value !~ /^-?[0-9]+(\.[0-9]+)?$/) exit 1
            print value
        }' "$2" || fail "no single figure $1 in $2"
}

mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results

# place and route
if ! orfs finish > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "the flow failed or timed out, see $work/flow.log"
fi

results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)
openroad=$(setting OPENROAD_EXE)
sdc=$(setting SDC_FILE)

# each corner timed with its own liberty alone
for corner in slow fast; do
    upper=$(echo "$corner" | tr a-z A-Z)
    lib=$(setting "${upper}_LIB_FILES")
    if ! TIMING_CORNER=$corner TIMING_LIB=$lib RESULTS_DIR=$results SDC_FILE=$sdc \
        "$openroad" -exit -no_init -no_splash -threads 2 \
        "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1; then
        tail -n 30 "timing_$corner.log" >&2
        fail "timing at the $corner corner failed"
    fi
done

if ! RESULTS_DIR=$results "$openroad" -exit -no_init -no_splash -threads 2 \
    "$root/flow/layout.tcl" > layout.log 2>&1; then
    tail -n 30 layout.log >&2
    fail "the check of the final database failed"
fi

# detailed route violations, from the report and from the router's log
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed route report"
drc=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
router=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$router" ] || fail "no violation count in the router's log"
[ "$drc" -eq "$router" ] || fail "route report gives $drc violations, router log $router"

slow_setup=$(figure slow_setup_slack_ns timing_slow.log)
slow_hold=$(figure slow_hold_slack_ns timing_slow.log)
fast_setup=$(figure fast_setup_slack_ns timing_fast.log)
fast_hold=$(figure fast_hold_slack_ns timing_fast.log)
antenna=$(figure antenna_violations layout.log)
cells=$(figure cells layout.log)
area=$(figure area_um2 layout.log)

echo "slow_setup_slack_ns = $slow_setup"
echo "slow_hold_slack_ns = $slow_hold"
echo "fast_setup_slack_ns = $fast_setup"
echo "fast_hold_slack_ns = $fast_hold"
echo "setup_slack_ns = $(echo "$slow_setup $fast_setup" | awk '{ print ($1 < $2) ? $1 : $2 }')"
echo "hold_slack_ns = $(echo "$slow_hold $fast_hold" | awk '{ print ($1 < $2) ? $1 : $2 }')"
echo "route_violations = $drc"
echo "antenna_violations = $antenna"
echo "violations = $((drc + antenna))"
echo "cells = $cells"
echo "area_um2 = $area"
