# Noise against the stretch goal

## Symptom

Each output's noise at 100 kHz is 10.65 pA/rtHz at tt, 11.09 at slow_cold and 10.11 at fast_hot (noise bench, extracted core, clean-clone CI run of commit 49db9fd). The row of 15 pA/rtHz is met, and the stretch goal of 8 pA/rtHz is missed at every corner.

## Cause

The model bench of the same run splits the .noise result of output 1 by block (code frozen, extracted core), in pA/rtHz:

| Block | tt | slow_cold |
|---|---|---|
| DAC units and reference | 4.77 | 6.08 |
| PMOS pass device | 4.50 | 4.27 |
| output main device | 3.82 | 3.85 |
| master main device | 3.81 | 3.84 |
| op-amp | 3.71 | 3.13 |
| PMOS copy into the master | 3.53 | 3.09 |
| DAC reference copy | 2.43 | 3.01 |
| filter resistor | 2.24 | 2.53 |
| set resistor | 1.90 | 1.76 |
| all others | under 0.7 each | under 0.6 each |

The filter resistor was then cut from 497 to 59 ohm (doc/notes/filter-noise.md), which takes its share to 0.77 pA/rtHz at tt and 0.87 at slow_cold. The noise bench then gave 10.44 pA/rtHz at tt and 10.83 at slow_cold (extracted core), against the 8 pA/rtHz goal.

No single block dominates. The two core devices alone give 5.4 pA/rtHz, so 8 pA/rtHz needs the power of all the other blocks together cut to about 40% of its value at tt, which means more than twice the gate area in the pass device, the PMOS copies, the DAC and the op-amp's input pair. The core itself would not need to change.

## Fix

None yet. The goal gates nothing and stays on the pending list with its best figure. No attempt to meet it has been made.
