# Model's transient calibration after the guard clocks

## Symptom

With the whole-IP transient calibration put back into the model bench, its deck failed at tt (`signoff sim signoff/startcal.toml model --corner tt`, extracted core). First d_cosim could not load `$ROOT/build/sar_cosim.so`, so the logic never ran and the code read 0. Then, with the logic loaded, every `meas ... find v(codeN) at=36u` failed as out of interval.

## Cause

The model had come to include its level files by `.include`, which leaves `$ROOT` in startcal's d_cosim line unresolved; only inlined level files have it replaced. The code was read at the transient's stop time itself, which lies on the edge of the interval that `meas` accepts.

## Fix

The model inlines its level files again, and reads the code bits 1 us before the stop, at the start of the window over which it averages the outputs. The deck then gave DONE at 30.504 us, code 50 and 100.069 uA at tt, and in the clean-clone CI run of 6c50a71 the model's code equalled the transient's at every corner.

## Change across DONE in cal

With the guard clocks the code is final three clocks before DONE, but cal still took one DAC unit out of its reading before DONE, as if the last decision had been taken on DONE's edge. done_shift_pct read 0.43% at tt instead of 0.0014%. The correction is gone, and cal compares the outputs across DONE directly.
