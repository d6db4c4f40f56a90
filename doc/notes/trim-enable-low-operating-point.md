# Trim bench stopped at its first operating point at slow_cold

## Symptom

With the regulated master, the trim bench failed at slow_cold, plain and at rspread 0.8 and 1.25, before its first transient started: dynamic and true gmin stepping, source stepping and ngspice's transient fallback all failed ("Transient op failed, timestep too small"). trim_step and trim_monotonic then had no value at slow_cold, and neither had the planted DAC fault there.

## Cause

The bench held the replica and the fold on from time zero, because the search's largest steps were simulated first, while EN was still low. In that state nothing biases the fold's amplifier, whose tail comes from DAC units, or the reference loop, so the fold's nodes and the replica's drain have no defined level. The product never enters it: the logic raises REPL_EN only once EN is high. On a copy of the slow_cold deck at rspread 1.25 with the replica enabled at 0.5 us instead of at zero, the first operating point converged through dynamic gmin stepping in about a second; the unchanged copy failed after 20 s (schematic netlists).

## Fix

The steps moved to a bench of their own, benches/settle.sp, which enables the replica at 1.5 us, after EN, and gives the trim_settle row at rspread 0.8, 1 and 1.25. The trim bench sweeps the codes with the replica off from time zero and starts the sweep at 8 us. The settle bench at slow_cold and rspread 1.25 then ran to its end in 53 s, and at tt in 113 s with 0.0396% (0.0384% when the steps were part of the trim bench), both in `signoff sim` on the schematic.

## Again on the extracted core

In the clean-clone CI run of commit 0f0c2e3 the trim bench at slow_cold failed its first operating point once more, on the extracted core, with the replica off: source stepping and the transient fallback both failed. For a while the trim and settle benches started from zero node voltages (`uic`) with the supply ramped from zero over 0.5 us, which ran at every corner; without the ramp the same start stopped at its first time point at fast_hot. The cause lay in mreg, whose internal nodes floated with EN low (doc/notes/mreg-off-state.md). Once mreg held them, the benches' plain enable-low operating point converged by dynamic gmin stepping on the extracted core at tt, slow_cold and fast_hot (trim, plain) and at slow_cold and fast_hot with rspread 1.25 (settle), in `signoff sim` at commit 03d28fb with the zero start taken out, so the benches start from the operating point again.
