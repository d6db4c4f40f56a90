# Run time of the noise bench and the model at the slow end

## Symptom

On a loaded machine the noise bench at slow_cold with rspread 1.25 took 406 s and the model at slow_cold 542 s, the two longest command and deck runs after compliance. On an idle machine the noise run took 230 s and the model's deck of the whole IP 218 s.

## Cause

At rspread 1.25 the trim range is used up and the frozen code is 127. There the operating point fails source stepping and falls back to the 30 us power-up transient of `benches/trim_search.inc`, about 25 s each time. The noise bench reloaded the circuit before each of its four analyses, so each analysis found its operating point from scratch through the fallback: five fallbacks in one run. The model's deck of the whole IP ran the seven-trial DC trim search, and at slow_cold the supply sweep of each trial fell back once, mid-sweep.

## Fix

The noise bench no longer reloads between its analyses. The first noise analysis after the search still starts from scratch, and the later ones start from the operating point it left, which converges by source stepping in about 2 s. On the extracted core the bench gave the same figures as before (code 127 and 14.196 pA/rtHz on every output at slow_cold with rspread 1.25), in 128 s against 230 s.

The model no longer runs a trim search (doc/notes/model-borrowed-bias.md).

Driving the enable and logic levels of `benches/frozen.inc` from the supply, so that each trial of the search starts from a circuit at rest, was tried and not kept. It left the codes and noise figures unchanged (71 and 11.094 pA/rtHz at slow_cold, 127 and 14.196 at rspread 1.25), but each trial at slow_cold still fell back once, mid-sweep, so it did not shorten the search.

Every figure is from `signoff sim signoff/startcal.toml noise` on the core extracted from the drawn GDS, with the other blocks as schematics.
