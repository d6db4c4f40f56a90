# Trim bench stopped at its first operating point at slow_cold

## Symptom

With the regulated master, the trim bench failed at slow_cold, plain and at rspread 0.8 and 1.25, before its first transient started: dynamic and true gmin stepping, source stepping and ngspice's transient fallback all failed ("Transient op failed, timestep too small"). trim_step and trim_monotonic then had no value at slow_cold, and neither had the planted DAC fault there.

## Cause

The bench held the replica and the fold on from time zero, because the search's largest steps were simulated first, while EN was still low. In that state nothing biases the fold's amplifier, whose tail comes from DAC units, or the reference loop, so the fold's nodes and the replica's drain have no defined level. The product never enters it: the logic raises REPL_EN only once EN is high. On a copy of the slow_cold deck at rspread 1.25 with the replica enabled at 0.5 us instead of at zero, the first operating point converged through dynamic gmin stepping in about a second; the unchanged copy failed after 20 s (schematic netlists).

## Fix

The steps moved to a bench of their own, benches/settle.sp, which enables the replica at 1.5 us, after EN, and gives the trim_settle row at rspread 0.8, 1 and 1.25. The trim bench sweeps the codes with the replica off from time zero and starts the sweep at 8 us. The settle bench at slow_cold and rspread 1.25 then ran to its end in 53 s, and at tt in 113 s with 0.0396% (0.0384% when the steps were part of the trim bench), both in `signoff sim` on the schematic.

## Again on the extracted core

In the clean-clone CI run of commit 0f0c2e3 the trim bench at slow_cold failed its first operating point once more, on the extracted core, with the replica off: source stepping and the transient fallback both failed. For a while the trim and settle benches started from zero node voltages (`uic`) with the supply ramped from zero over 0.5 us, which ran at every corner; without the ramp the same start stopped at its first time point at fast_hot. The cause lay in mreg, whose internal nodes floated with EN low (doc/notes/mreg-off-state.md). Once mreg held them, the benches' plain enable-low operating point converged by dynamic gmin stepping on the extracted core at tt, slow_cold and fast_hot (trim, plain) and at slow_cold and fast_hot with rspread 1.25 (settle), in `signoff sim` at commit 03d28fb with the zero start taken out, so the benches start from the operating point again.

## The settle bench back on the zero start

In the spec run of a clean clone of commit 7c3a577 (`signoff run signoff/startcal.toml --only spec`), the settle bench at slow_cold with rspread 0.8 did not finish in signoff's 30 minutes, and trim_settle had no value there; at slow_cold with rspread 1 it took 398 s against 114 to 128 s for the tt and fast_hot cases. A copy of the slow_cold deck at rspread 0.8, stopped at 2 us, was still running after 12 minutes: the time went into the first 2 us, before the first code step, not into the steps. Its enable-low operating point had converged by dynamic gmin stepping, so the trouble lies in the transient that starts from it; it was not traced further. The trim bench at slow_cold, which starts from the same state with a 50 ns step limit in place of 5 ns, ran in 490 s as at the other corners.

The settle bench starts from zero node voltages with the supply ramped from zero again, as at commit 03d28fb, whose runs at all nine cases had given trim_settle 0.0023 to 0.0390%. `signoff sim signoff/startcal.toml settle --corner slow_cold` on the extracted core then ran rspread 0.8, 1 and 1.25 in 87 to 89 s each, with 0.0089%, 0.0185% and 0.0390%.
