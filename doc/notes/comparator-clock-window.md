# Comparator clocked through the whole settling time

## Symptom

Every whole-IP calibration transient (cal, cal_ramp, brownout) spent most of its time points in the few nanoseconds after each clock edge, where the StrongARM latch regenerates. With DONE on clock 29, the cal bench at tt took 418 s of CPU time (`signoff sim signoff/startcal.toml cal --corner tt --at rspread=1`, extracted core, on a machine with five other runs).

## Cause

COMP_EN rose with REPL_EN at clock 3 and fell with DONE at clock 29, so the comparator was clocked on 26 edges, while only the evaluations before clocks 20 to 26 are decisions. The other 19 evaluations cost supply current and simulation time and were thrown away.

## Fix

COMP_EN now rises at clock 17, two clocks before bit 6 is set, and falls at clock 26 with the last decision. The latch, held low while COMP_EN is low, therefore evaluates twice before the first decision, which flushes the state that the hold left, and is off through the guard clocks. REPL_EN keeps its timing, so the replica, the fold and the comparator's input networks still settle for 16 clocks. The logic bench checks COMP_EN at every clock against the new window.

## Runs

The same cal run gave code 50, every output at 100.058 uA and DONE at 30.50 us, as before, in 306 s of CPU time against 418 s under the same load. The logic bench found all 128 codes and no disturbed DONE in its 280 PGOOD sweeps.
