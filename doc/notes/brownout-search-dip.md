# Brownout bench with a dip during the search

## Symptom

The brownout bench had no case for a supply dip during the search, which is where the guard clocks of the logic act (doc/notes/sar-pgood-guard.md). Its readings were not checked either. On a copy of the slow_cold deck whose transient failed at its first point (`Transient solution failed`, the KLU solver tried on the same netlist), every `meas` failed and the deck still printed `err_pct = 0`, because the worst error started at zero and nothing compared the readings with their range.

## Cause

A failed `meas` leaves its vector as it was, and the deck took the last time point only from a vector that a failed transient may not hold.

## Fix

`benches/brownout.sp` now has two runs, chosen by the parameter `dip`:

| dip | Corner | Sequence | Figures |
|---|---|---|---|
| 1.0 | slow_cold | EN at 1 us, the supply falls from 25 us and is held at 1.0 V from 26 to 28 us, over the last decisions; the clock runs to 31 us, 1.5 us after DONE would have risen | pgood_fell, done (highest level from the dip to the end), code_change against the fallback code at the end |
| 0 | fast_hot | calibration, CLK stopped after 32 cycles; a dip to 1.0 V from 33 us, outputs read 6 to 7 us after the supply is back; a dip to 0 V from 44 us; CLK runs 32 cycles again from 49 us, outputs read 49 to 50 us later | hold_pgood_fell, hold_done (lowest level through the dip), hold_err_pct, done and code_change before the restart, err_pct |

Every reading starts outside its range and is compared with it afterwards, and the deck prints no figure when a reading failed or the transient stopped short of its stop time. A copy of the slow_cold deck stopped at 2 us (`stop when time > 2u`) printed only the error.

The hold moved from slow_cold into the deep-dip run at fast_hot, so that the hold and the reset share one calibration. From 1.32 V the dip to 1.0 V is the largest supply step of the three corners, and it still crosses PGOOD's falling trip there (1.032 V in the pgood bench).

## Runs

`signoff sim signoff/startcal.toml brownout --at dip=1.0 --corner slow_cold` and `--at dip=0 --corner fast_hot`, extracted core, every other block schematic:

| Run | Figures | Time points | CPU time |
|---|---|---|---|
| dip 1.0, slow_cold | pgood_fell 1, done 0, code 50, code_change 0 | 12,139 | 479 s |
| dip 0, fast_hot | hold_pgood_fell 1, hold_done 1, hold_err_pct 0.2469, done 0, code 50, code_change 0, done_end 1, err_pct 0.2469 | 26,449 | 729 s |

The two earlier runs (hold at slow_cold, reset at fast_hot, DONE on clock 26) took 11,633 and 25,470 time points, and 285 s and 585 s of CPU time when run as copies earlier on the same machine under a lighter load. The bench thus covers three cases in about 4% more time points than it took for two. Nearly all of them lie in the calibrations: with the comparator clocked about 130 time points fall in the 4 ns after each clock edge, where the latch regenerates, so a calibration costs about 10,700 time points, against about 160 a microsecond with the clock running and the comparator off, and 70 with the clock stopped. The three cases need three calibrations.
