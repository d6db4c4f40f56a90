# DAC steering switch wells

## Symptom

In the first cut of the DAC that steers into MT, every output read high once DONE had risen at fast_hot, while the search state at the same code was correct. Operating points of the whole analog IP at a fixed code (a copy of the headroom bench's deck with the code set directly, schematic core) gave:

| Corner | Supply (V) | rspread | Code | Output in the search state (uA) | Output after DONE (uA) |
|---|---|---|---|---|---|
| fast_hot | 1.32 | 1 | 25 | 100.0 | 113.3 |
| fast_hot | 1.32 | 1.25 | 74 | 99.9 | 120.5 |
| tt | 1.2 | 1 | 49 | 99.92 | 99.94 |
| slow_cold | 1.08 | 1 | 76 | 100.09 | 100.09 |

The cal bench on that netlist (schematic core) gives err_pct 13.27% at fast_hot, code 25; it had been run at tt alone, where the shift is 0.03%.

## Cause

Each steering switch had its body on its own source, the cascode drain x of its bit. After DONE the dump node is pulled to VDD so that the unselected groups stop. The dump switch of a selected bit then has its drain at VDD and its n-well at x, near MT (0.55 to 0.6 V), so its drain junction is forward biased by about 0.7 V. At 85 C that junction passed 13 to 27 uA into the selected groups and on into MT. The unselected units did not stop either, since the dump node sat 16 to 55 mV below VDD while it fed the junctions.

## Fix

Both switches of every bit now have their well on VDD, so no junction of theirs can be forward biased in either state. The body effect raises the steering switch's threshold, so it is 2 um wide for each unit it carries (before 0.25 um), and its length is 0.35 um to hold its leakage into MT once off. The dump switch carries no precision current and is 1 um long. The switch into MT drops 6 mV at a bit's full current at fast_hot and 1.08 V.

After DONE an off steering switch sees VDD on its source, VDD on its gate and MT on its drain. Its channel leakage at fast_hot and 1.32 V is 0.34 nA/um at 0.35 um against 2.1 nA/um at 0.13 um (single-device operating points), so the 2 um per unit of 0.35 um switch leaks less than the 1 um per unit at 0.13 um that a steering switch of the same drop would need.

## Results

The same operating points after the fix:

| Corner | Supply (V) | rspread | Code | Search state (uA) | After DONE (uA) |
|---|---|---|---|---|---|
| fast_hot | 1.32 | 1 | 25 | 99.925 | 99.991 |
| fast_hot | 1.32 | 1.25 | 75 | 100.101 | 100.142 |
| tt | 1.2 | 1 | 50 | 100.208 | 100.208 |

The remaining shift at fast_hot, 0.04 to 0.066%, is the off switches' leakage into MT and lies within the 0.1% that the error budget gives to the switching residue at DONE. The cal bench (schematic core) now gives err_pct 0.0094% at fast_hot (code 25) and 0.209% at tt (code 50).
