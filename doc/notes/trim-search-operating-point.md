# Trim search stopped by an operating point at a crossing corner

## Symptom

At the crossing ss_cold_high (ss, 1.32 V, -40 C, wcs passives) the noise bench failed: in the DC trim search of benches/trim_search.inc the third trial (bit 4 set, bits 6 and 5 decided) ended in "source stepping failed", then "Transient op failed, timestep too small". The trial's vectors were empty, the comparison could not be made, bit 4 stayed set, and the bench went on to code 80 where the calibration finds 71. It printed a noise figure at the wrong code, and signoff rejected the run for its errors. The leakage bench, which holds one code, reached its operating point at two crossings only through ngspice's transient fallback.

## Cause

Each trial is a fresh operating point at a new code. The benches skip plain Newton and gmin stepping (both fail on this circuit) and go straight to ngspice's source stepping, which raises every source together from zero. At that one code and corner the stepping did not find its way through the start-up of the reference loop. Four variants of the same trial were run on a copy of the deck: a fixed 20-step source stepping (`srcsteps=20`), `gshunt=1e-12`, larger iteration limits (`itl1=1000 itl6=1000`) all failed; ngspice's default order (Newton, gmin stepping, then source stepping) converged there but failed at slow_cold and took four times as long at tt.

## Fix

Each trial is now the last point of a DC sweep of the supply from 0 V to the corner's VDD in 10 mV steps, each point starting from the one before it: a slow power-up, the way the circuit starts in use. On copies of the noise deck it converged at ss_cold_high, tt, slow_cold and fast_hot and found codes 71, 50, 71 and 28, the codes of the calibration transient at the same corners; a run takes 36 to 70 s, against 26 to 60 s before. The leakage bench takes its operating point the same way.

Every run in this note simulated the core extracted from the drawn GDS, with the other blocks as schematics; the copies were run with ngspice directly from the decks that `signoff sim` wrote.
