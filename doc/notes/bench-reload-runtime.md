# Run time of the noise bench and the model at the slow end

## Symptom

On a loaded machine the noise bench at slow_cold with rspread 1.25 took 406 s and the model at slow_cold 542 s, the two longest command and deck runs after compliance. On an idle machine the noise run took 230 s and the model's deck of the whole IP 218 s.

## Cause

At rspread 1.25 the trim range is used up and the frozen code is 127. There the operating point fails source stepping and falls back to the 30 us power-up transient of `benches/trim_search.inc`, about 25 s each time. The noise bench reloaded the circuit before each of its four analyses, so each analysis found its operating point from scratch through the fallback: five fallbacks in one run. The model's deck of the whole IP ran the seven-trial DC trim search, and at slow_cold the supply sweep of each trial fell back once, mid-sweep.

## Fix

The noise bench no longer reloads between its analyses. The first noise analysis after the search still starts from scratch, and the later ones start from the operating point it left, which converges by source stepping in about 2 s. On the extracted core the bench gave the same figures as before (code 127 and 14.196 pA/rtHz on every output at slow_cold with rspread 1.25), in 128 s against 230 s.

The model no longer runs a trim search (doc/notes/model-borrowed-bias.md).

Driving the enable and logic levels of `benches/frozen.inc` from the supply, so that each trial of the search starts from a circuit at rest, was tried and not kept. It left the codes and noise figures unchanged (71 and 11.094 pA/rtHz at slow_cold, 127 and 14.196 at rspread 1.25), but each trial at slow_cold still fell back once, mid-sweep, so it did not shorten the search.

The power-up sweep of each trial now steps the supply by 20 mV instead of 10 mV. On the extracted core this gave the same codes and figures (noise 11.21 pA/rtHz at code 77 at slow_cold and 13.895 at code 127 with rspread 1.25; drift 0.1095% at slow_cold with codes 77 and 76) in 113 s and 151 s against 168 s and 193 s for the two noise runs of the second clean-clone run.

The cal_ramp deck now stops 50 us after its ramp instead of 80 us, because the outputs are within 0.007% of their value at 80 us by then, and the trim bench steps its code every 1 us instead of 2 us, which gave the same steps and margins to 0.0001% at the three corners and shortened each run by about 15%, since the code edges and not the flat parts set its step count.

Every figure is from `signoff sim signoff/startcal.toml` (noise, drift, cal_ramp and trim) on the core extracted from the drawn GDS, with the other blocks as schematics.
