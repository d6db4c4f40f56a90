# Model decks after an alter at slow_cold

## Symptom

The model bench stopped at slow_cold with the regulated master in the circuit (schematic netlists, `signoff sim signoff/startcal.toml model --corner slow_cold`). The sweep deck's first code sweep, with the replica and fold on, converged; the second, after `alter` had turned the replica off, failed its operating point at code 0 in source stepping and then in the transient fallback ("Transient op failed, timestep too small"). Once that was mended, the noise deck failed in the same way at its first noise analysis, right after an `op` at the same state had converged.

## Cause

A standalone operating point of the hold state converged at codes 0, 50 and 127 on copies of the deck (through the transient fallback), so the state itself is not the problem. An analysis that follows another one without a reload fails to start at slow_cold, as the trim search had already found (benches/trim_search.inc).

## Fix

The replica enable and DONE levels of model/decks/analog.inc are parameters, `replica_on` and `done_on`. The sweep and noise decks change them with `alterparam` and reload the circuit with `reset` before the next analysis, and the noise deck reloads it between its `op` and its first noise analysis too. The model bench at slow_cold then ran to its end: agreement 0.0026%, code 76 from both the model and the transistors, 3-sigma error 1.358%, in 612 s on a loaded machine.

## Reference and logic levels on the supply

In the spec run of a clean clone of commit 7c3a577 the model bench stopped at slow_cold again, at the first point of the sweep deck's first code sweep (code 0): source stepping failed, and the transient fallback stopped with "timestep too small". Source stepping scales the independent sources only. The deck's reference was a plain 0.6 V source, scaled with the supply, and its logic levels were b sources written with the parameter vdd, which stepping does not scale, so the complementary bit lines stood at 1.08 V over a supply stepped up from zero.

The logic levels of model/decks/analog.inc are now written from the supply node, and the reference is `min(vref, supply)`, as a reference on the same rail behaves; at the analysed supply both are what they were. On a copy of the failing deck source stepping then completed in 7 s, the reloaded second sweep in 3 s, and the deck ran in 80 s. `signoff sim signoff/startcal.toml model --corner slow_cold,tt,fast_hot` on the schematic netlists then ran at all three corners.
Figures of that run: agreement 0.0042%, 0.0102% and 0.0709%, codes 77, 50 and 26 from both the model and the transistors, 3-sigma error 1.275%, 1.115% and 1.114% at slow_cold, tt and fast_hot; each corner's model run took about 800 s on a loaded machine, about half of it the whole-IP calibration transient.
