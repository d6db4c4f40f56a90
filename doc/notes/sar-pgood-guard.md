# PGOOD near the end of the search

## Symptom

The design review of the landed logic found two faults at the end of a search. PGOOD cleared the run flip-flops asynchronously (`run_n = en & (pgood | done)`) while the DONE flip-flop took its input from them, so a PGOOD fall within the clear-to-output delay before the last edge could latch DONE on the fallback code, and DONE high then released the clear and let a new search run under it. Once PGOOD was made synchronous, it reached the sequencer two clocks and a deglitch after the supply fell, so a dip that began in the search's last 2.5 us was seen only after the last decision: DONE rose on bits decided below 1.0 V.

## Cause

PGOOD was used both as an asynchronous clear and as a condition for DONE, and DONE rose on the edge of the last decision, with no time left for a late PGOOD to arrive.

## Fix

EN, gated with the power-on reset in `iface`, is the only asynchronous clear. PGOOD enters the two-stage synchroniser that EN releases, and until DONE a synchronised PGOOD low returns the sequencer to idle with the fallback code, the replica and the comparator off. After the seventh decision (clock 26) the code is held for three guard clocks, and DONE rises on clock 29 only if the synchronised PGOOD was high at every edge since the search started. Otherwise the search starts again from settling once PGOOD is back. A search starts only while DONE is low, and after DONE PGOOD is ignored as before. The power-up clock of `benches/powerup.inc` runs 36 cycles, to 36 us, so that the cal and model calibrations pass DONE at 30.5 us.

## Runs

The logic bench (`tests/logic/run.sh`, Verilator, model of the analog in `tests/logic/sar_bench.sv`) inverts every comparator decision from the start of a dip and drops PGOOD 500 ns later, with PGOOD falls stepped by 50 ns across the search's last four clock periods and the guard (140 falls, targets 42 and 85).

| Logic | disturbed_done | codes_found |
|---|---|---|
| this design | 0 | 128 |
| one guard clock | 40 | 0 |
| DONE on the last decision | 80 | 0 |
| this design, PGOOD 1400 ns after the dip | 0 | 128 |
| this design, PGOOD 1600 ns after the dip | 4 | 128 |

The guard therefore covers a PGOOD delay of up to 1.5 us, against the 0.3 us of the PGOOD deglitch at tt. The variants were copies of the RTL or of the bench; codes_found is 0 for them because the bench checks the sequence of this design. The asynchronous race of the first fault lies within a gate delay and is not shown by a zero-delay simulation; it is removed by construction. The flow (`flow/run.sh`) on the new RTL gave 163 cells, worst setup slack 98.91 ns, worst hold slack 0.135 ns and no violations.
