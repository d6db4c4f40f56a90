# SAR reset at time zero

## Symptom

The Icarus reset test of the logic (tests/logic/sar_reset.sv) holds EN high and PGOOD low from time zero, both given their values at declaration as tied pins would be. All ten output bits of `sar` stayed X until the first rising clock edge at 500 ns, so the test counted 10 unknown outputs. The Verilator testbench, which drives the inputs from an initial block, saw no fault.

## Cause

The reset was `assign rst_n = en & pgood;`. Its change from X to 0 was scheduled before the `always_ff @(posedge clk or negedge rst_n)` processes had started waiting, so no flip-flop saw the falling edge and none was reset. Driving the inputs from an initial block only changes the order of the same race.

## Fix

The reset is now `always_comb rst_n = en & pgood;`. The language runs an always_comb block once at time zero after the other processes have started, so the first reset is seen. The reset test then gives 0 unknown outputs and the Verilator testbench still finds all 128 codes. Synthesis in Yosys gives the same count of flip-flops as before, and the cosimulation library for ngspice is built from the new RTL.
