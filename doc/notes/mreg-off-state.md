# mreg with EN low

The trim bench starts its transient from the EN-low state, whose operating point ngspice must find before the first step. With EN low the ota's bias diode is unfed, so nb sits at ground and mreg's tail, pair, PMOS diodes and NMOS diode carry no current.

## Symptom

On main at commit 0e82f4c, `signoff sim signoff/startcal.toml trim --corner slow_cold --schematic` ran at rspread 0.8 and 1 but stopped at rspread 1.25 with "Transient op failed, timestep too small". Dynamic gmin stepping, true gmin stepping, source stepping and the transient fallback all failed, so trim_step, trim_monotonic and trim_settle had no value there. A copy of the deck that ran only the operating point failed the same way in 2.4 minutes.

## Cause

Every internal node of mreg except NG was held only by leakage. The PMOS diodes, the NMOS diode and the tail each float between devices that are all off, and the tail also rides on the pair as a source follower with no current. Which corner fails then depends on small changes anywhere in the circuit. An earlier 1:3 version failed at slow_cold with rspread 0.8 instead, and a switch that pulled MT low fixed that case but broke the one at rspread 1.

## Fix

With EN low, minimum switches hold the PMOS diodes and the tail at VDD and the NMOS diodes (and the boost's diode nodes) at ground, beside the existing pull-down on NG. With the tail at VDD the pair is reverse-biased, so no path from VDD to ground is opened. A pull-down on the tail was tried first. It let the pair conduct from the PMOS switches into the tail switch, since MT and VREF sit above a threshold, and put the tail at 0.12 V. MT is left to the blocks that drive it.

## Results

Copies of the trim deck that ran only the EN-low operating point converged at tt, slow_cold and fast_hot with rspread 0.8, 1 and 1.25, by dynamic gmin stepping, for the version with the diode and NG switches and for the landed version. Both times MT sat at 0.05 to 0.07 V (tt, fast_hot) or 0.66 V (slow_cold). With the landed mreg the trim bench ran to its end at all nine corner and spread pairs (figures in mreg-loop.md). The loop bench's operating point at fast_hot with rspread 1.25 still came from the transient fallback, as it did before this change. All figures are from the schematic core.
