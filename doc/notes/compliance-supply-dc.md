# Compliance and supply benches at DC

## Symptom

The compliance bench ran a whole calibration and then ramped each output in turn, an 830 us transient at a 20 ns step. It took 795 s at slow_cold on an idle machine and more than 30 minutes on a loaded one, where it failed CI at signoff's time-out. The supply bench ran the same calibration and then ramped the supply, a 160 us transient that took 370 to 470 s a corner. Both benches only need a frozen code, which the calibration itself supplied.

## Cause

The frozen code came from a transient of the whole IP with its logic, stepped at 20 ns so that the comparator's decisions converge at ss and 1.32 V (doc/notes/crossing-calibration-step.md). The ramps that followed were slow enough to be read as DC, so the benches spent most of their time on a transient that a DC analysis can replace.

## Fix

Both benches now take the code from the DC trim search (`benches/trim_search.inc` with `benches/frozen.inc`, the search that the noise bench uses) and then sweep at DC. The compliance bench sweeps each output from 50 mV to 50 mV below the supply in 5 mV steps while the other three stay at 0.6 V, and judges change_pct over 0.4 to 0.9 V against the value at 0.6 V, as before. Output 1 also gives the datasheet figures (low_100 to low_400, high_900 to high_1000 and knee_v) from its own sweep, and `tools/plots.py` redraws the compliance plot from that sweep. The supply bench sweeps VDD from 1.08 to 1.32 V in 5 mV steps and judges the change against the value at the corner's own supply. The logic levels that hold the code stay at the corner's supply, as the logic's bridges held them in the old transient. The first point of each sweep is a fresh operating point, so where source stepping fails at slow_cold it falls back to the search's 30 us transient (doc/notes/trim-search-operating-point.md).

## Results

The old and the new benches were run on the same netlists at tt (`signoff sim signoff/startcal.toml compliance` and `supply`, extracted core, the 60 ohm filter and the former 42 kohm NCAS resistor):

| Figure at tt | Old (transient) | New (DC) |
|---|---|---|
| compliance change_pct | 0.5948% | 0.5718% |
| low_100 | -34.17% | -34.09% |
| low_400 | -0.309% | -0.297% |
| high_1000 | 0.360% | 0.349% |
| knee_v | 0.2732 V | 0.2726 V |
| supply change_pct | 0.0783% | 0.0690% |
| output 1 at 0.6 V, 1.2 V | 99.937 uA | 99.918 uA |
| CPU time | 441 s and 200 s | 44 s and 30 s |

The transient figures are 0.02% (compliance) and 0.01% (supply) higher. In the transient the output read 99.937 uA at 35 to 40 us, 0.019% above the DC operating point, so the outputs were still settling after DONE when the ramps began, and the ramps read that tail as part of the change. The four outputs of the DC bench agree to the last digit, while the transient gave 0.592% to 0.595%. The DC figures are the steady-state output conductance that the rows ask for.

With the 37 kohm NCAS resistor the new benches gave, on the extracted core:

| Corner | compliance change_pct | CPU time | supply change_pct | CPU time |
|---|---|---|---|---|
| tt | 0.550% | 43 s | 0.069% | 31 s |
| slow_cold | 0.522% | 137 s | 0.105% | 65 s |
| fast_hot | 0.770% | 39 s | 0.047% | 27 s |

At slow_cold most of the time is the trim search itself and the first points of the four output sweeps, three of which fell back to the 30 us transient. The CPU times are single-thread user times of `signoff sim` on a shared machine. The compliance row at slow_cold (2%) and the supply row (1%) are met at all three corners.
