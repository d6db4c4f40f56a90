# Model decks after an alter at slow_cold

## Symptom

The model bench stopped at slow_cold with the regulated master in the circuit (schematic netlists, `signoff sim signoff/startcal.toml model --corner slow_cold`). The sweep deck's first code sweep, with the replica and fold on, converged; the second, after `alter` had turned the replica off, failed its operating point at code 0 in source stepping and then in the transient fallback ("Transient op failed, timestep too small"). Once that was mended, the noise deck failed in the same way at its first noise analysis, right after an `op` at the same state had converged.

## Cause

A standalone operating point of the hold state converged at codes 0, 50 and 127 on copies of the deck (through the transient fallback), so the state itself is not the problem. An analysis that follows another one without a reload fails to start at slow_cold, as the trim search had already found (benches/trim_search.inc).

## Fix

The replica enable and DONE levels of model/decks/analog.inc are parameters, `replica_on` and `done_on`. The sweep and noise decks change them with `alterparam` and reload the circuit with `reset` before the next analysis, and the noise deck reloads it between its `op` and its first noise analysis too. The model bench at slow_cold then ran to its end: agreement 0.0026%, code 76 from both the model and the transistors, 3-sigma error 1.358%, in 612 s on a loaded machine.
