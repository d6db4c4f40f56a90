# Figures from a transient that stopped short

## Symptom

A copy of the cal bench whose transient ended at 3 us instead of 80 us printed `i1 = 0` to `i4 = 0`, `err_pct = 100`, `settle_pct = 0`, `idd_ua = 0` and `code = 0` (`signoff sim ... cal --corner tt --schematic` on the deck of commit 4f373d7). signoff rejected that run only because a division by zero left an error in the log. The same deck could print `settle_pct = 0` or a stale code with no error at all.

## Cause

ngspice takes whatever part of a measure's window the run holds: `avg`, `min` and `max` over a window past the end give 0 or the value of the part that exists, with no failure. A `find ... at` or `when` that fails keeps the value the name held before, so in a `.control` loop it repeats the last output's reading. cal and cal_ramp never compared the transient's last point with its stop time, and cal_ramp placed its windows at the last point, wherever that was.

## Fix

Every bench deck now checks, before it reads anything, that its transient reached the stop time (or its dc or ac sweep its last point), and starts every reading at a value that no real one can take and checks it after the measure. A deck prints its figures only once every check has passed; otherwise it prints an `error:` line and exits with status 1, which signoff reports as a run with no value. cal and cal_ramp name their stop time once (`run_end`) and read their windows from it.

`tests/test_truncated_bench.py` runs copies of trim and cal with the stop argument of their `tran` cut to 3 us through `signoff sim` at tt on the schematic netlists, outside the repository, and finds the deck's own `transient stopped` message and no figure line in either log. The test fails if signoff or ngspice is missing. Each bench takes 12 to 25 s of the test.
