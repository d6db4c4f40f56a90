# Calibration transient stalled at a crossing corner

## Symptom

At the crossing ss_cold_high (ss, 1.32 V, -40 C, wcs passives) the cal bench stopped with "Timestep too small ... cause unrecorded" at 12.0005 us, half a nanosecond into a falling clock edge, where the comparator decides. The compliance and supply benches, which start with the same calibration, stopped the same way at 22.5006 us, on a rising edge. The main corners ran through. The replica bench stopped too, at ss, 1.08 V, -40 C with bcs passives ("trouble with node xref.nb" at 129 us), as its supply fell through 1.04 V towards the pgood trip.

## Cause

The same solver stall as in doc/notes/comparator-supply-stall.md: after a long step the gear integrator could not follow the fast edge of a comparator decision or a reset, where the latch and the interface cells draw their current spikes through the 1 ohm supply resistance. The calibration ran with a 50 ns step limit, the compliance and supply benches with 0.2 us, the replica bench with 100 ns.

## Fix

Copies of the failing decks were run with other settings. At ss_cold_high, cal ran through with a 20 ns or a 10 ns step limit, or with the trapezoidal method at 50 ns, and found code 71 and an error of 0.0727% in all three; compliance ran through with a 20 ns limit but stalled with the trapezoidal method at 0.2 us and with extra breakpoints 20 ns ahead of every clock edge. The replica bench ran through with a 20 ns limit or with gshunt 1e-12. cal, cal_ramp, compliance, supply and replica now limit the step to 20 ns, a setting of the solver and not of the circuit. At tt one cal run took 2 min 53 s against 2 min 36 s with 50 ns, on the same load.

The 1 ms supply ramp of `make ramp` was last run with the 50 ns limit (signoff/pending names its deck); the 1 us ramp of the ramp_calibration row runs with 20 ns in CI.

Every run in this note simulated the core extracted from the drawn GDS, with the other blocks as schematics; the copies were run with ngspice directly from the decks that `signoff sim` wrote.
