# Trim search stopped by an operating point at a crossing corner

## Symptom

At the crossing ss_cold_high (ss, 1.32 V, -40 C, wcs passives) the noise bench failed: in the DC trim search of benches/trim_search.inc the third trial (bit 4 set, bits 6 and 5 decided) ended in "source stepping failed", then "Transient op failed, timestep too small". The trial's vectors were empty, the comparison could not be made, bit 4 stayed set, and the bench went on to code 80 where the calibration finds 71. It printed a noise figure at the wrong code, and signoff rejected the run for its errors. The leakage bench, which holds one code, reached its operating point at two crossings only through ngspice's transient fallback.

## Cause

Each trial is a fresh operating point at a new code. The benches skip plain Newton and gmin stepping (both fail on this circuit) and go straight to ngspice's source stepping, which raises every source together from zero. At that one code and corner the stepping did not find its way through the start-up of the reference loop. Four variants of the same trial were run on a copy of the deck: a fixed 20-step source stepping (`srcsteps=20`), `gshunt=1e-12`, larger iteration limits (`itl1=1000 itl6=1000`) all failed; ngspice's default order (Newton, gmin stepping, then source stepping) converged there but failed at slow_cold and took four times as long at tt.

## Fix

Each trial is now the last point of a DC sweep of the supply from 0 V to the corner's VDD in 10 mV steps, each point starting from the one before it: a slow power-up, the way the circuit starts in use. On copies of the noise deck it converged at ss_cold_high, tt, slow_cold and fast_hot and found codes 71, 50, 71 and 28, the codes of the calibration transient at the same corners; a run takes 36 to 70 s, against 26 to 60 s before. The leakage bench takes its operating point the same way; at the crossings its first point (0 V supply) still needed the transient fallback at ss_passives_bcs, where the plain op had needed it at ss_cold_high and ss_passives_bcs.

## Again at the high end of the resistor spread

The first clean-clone run with the supply sweep lost the noise figure at slow_cold with rspread 1.25. There the trim range is used up (every trial leaves REXT below VREF, 0.584 V with code 127), and the operating point of the frozen code failed in source stepping and then in ngspice's transient fallback, for the frozen state and for each of the four noise analyses, which find their own operating point. The op-based search of the commit before had failed at slow_cold too once the core was extracted (code 98 at rspread 1, no figure at 1.25), so this was not new with the sweep. On a copy of the deck, the fallback run with a 10 ns step for 30 us (`optran 1 0 1 10n 30u 0`, a power-up at full supply from a cold start, about twenty times the 1.4 us that the reference loop takes to start in bias_start at slow_cold) converged every time and gave 14.20 pA/rtHz at code 127; with 50 ns for 100 us it failed. trim_search.inc now sets that fallback. signoff notes each run in which an operating point came from the fallback.

Every run in this note simulated the core extracted from the drawn GDS, with the other blocks as schematics; the copies were run with ngspice directly from the decks that `signoff sim` wrote.

## A shorter fallback with the regulated master

With mreg in the circuit, most trials of the search at slow_cold fail source stepping and take the transient fallback, and each 30 us fallback at 10 ns cost about 30 s. The supply bench at slow_cold took 322 to 389 s and the drift bench at slow_cold with rhspread 0.6 took 563 s (schematic netlists, `signoff sim`). Copies of the decks were run with other fallbacks:

| Fallback | Supply deck, slow_cold | Noise deck, slow_cold, rspread 1.25 | Drift deck with an ideal set resistor |
|---|---|---|---|
| 30 us at 10 ns | code 78, 0.0879%, 322 s | not finished after 570 s | tt: code 49 in 362 s |
| 10 us at 10 ns | code 78, 0.0879%, 238 s | not run | tt: code 49 in 164 s; the frozen-code operating point failed at fast_hot |
| 10 us at 20 ns | code 78, 0.0879%, 186 s | code 127, 12.087 pA/rtHz, 313 s | the frozen-code operating point failed at tt and slow_cold |

The times of the last two columns are from a loaded machine. Every failure was at the frozen code, with the replica and fold off, never in a trial. The trials now use the 10 us fallback at 10 ns. The code is summed from the trials' decisions instead of being read from an operating point at the frozen code, which only served to print it, and the bench's own analyses in the frozen state keep the 30 us fallback. With that, the drift deck with an ideal resistor ran at fast_hot too (code 24 cold, 25 hot).
