# Ramp calibration stalled at tt

## Symptom

In the first clean-clone run with the power-on reset cell and the comparator's idle hold, the ramp_calibration row gave no value at tt: the 1 us supply ramp with EN tied high stopped at 25.0 us, in the middle of the search, with "Timestep too small" (cal_ramp, extracted core, 20 ns step limit). The same deck ran through at slow_cold and fast_hot, and the cal bench, with the same step limit and the same blocks, ran through at every corner.

## Cause

The stall fell on a falling clock edge, where the comparator decides and the latch, its new idle device and the interface cells draw their current spikes through the 1 ohm supply resistance. It is the solver stall of doc/notes/crossing-calibration-step.md: after a long step the gear integrator cannot follow the edge. Which edge catches it depends on the whole sequence of steps, so a change of the blocks moved it into this deck at tt.

## Fix

Copies of the failing deck were run with the step limit at 10, 15 and 25 ns. All three ran through and gave the same code (50) and error (0.076%). The deck now limits the step to 15 ns, and with it gave 0.192% (code 77) at slow_cold and 0.057% (code 25) at fast_hot (`signoff sim signoff/startcal.toml cal_ramp`, extracted core), the figures of the cal bench at those corners.
