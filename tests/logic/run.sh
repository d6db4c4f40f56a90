#!/bin/sh
set -e

: "${SIGNOFF_DIR:?SIGNOFF_DIR must name a work folder outside the repository}"
root=$(cd "$(dirname "$0")/../.." && pwd)
work="$SIGNOFF_DIR/logic"
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# verilator bench
# Lint warnings are left to the log, so that a slip in the RTL shows as failed checks
# rather than a build error. The build dominates the run time, so it is unoptimised.
verilator --binary --timing --no-sched-zero-delay -Wall -Wno-fatal --timescale 1ns/1ps \
    -j 1 -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
    --Mdir bench_obj --top-module sar_bench -o sar_bench \
    "$root/tests/logic/sar_bench.sv" "$root/rtl/sar.sv" > bench_build.log 2>&1 || {
    cat bench_build.log
    echo "the Verilator bench did not build" >&2
    exit 1
}
./bench_obj/sar_bench +verilator+quiet

# icarus reset test
printf '+timescale+1ns/1ps\n' > reset.f
iverilog -g2012 -Wall -c reset.f -o sar_reset.vvp \
    "$root/tests/logic/sar_reset.sv" "$root/rtl/sar.sv"
vvp -n sar_reset.vvp
