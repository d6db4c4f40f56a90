# Regulated master amplifier

mreg holds the master's cascode drain MT at VREF by driving the gate line NG. Two loops close through NG. The fast one is the master itself, which acts as a diode through the capacitor from MT to NG and crosses unity near gm/C of the master against the 20 pF of core gates and filter on NG (about 6 MHz at tt). The slow one runs through mreg and returns MT to VREF. The figures below are from the schematic core (hand-written netlists of every block), from the loop bench and from scratch copies of the decks that `signoff sim` wrote for the loop and trim benches, run with ngspice directly.

## Symptom

The first cut of mreg was a five-transistor amplifier (NMOS pair W=10u L=1u at VREF, three ota bias fingers as its tail, PMOS mirror load, 3.8 pF Miller capacitor from MT to NG). Its margins on the loop bench, Tian's method at NG, were 60.8 and 62.8 degrees at tt (rspread 0.8 and 1.25), 64.4 and 66.6 at slow_cold, and 55.96 and 55.60 at fast_hot, against 55.

MT sat below VREF by 10.7 mV at tt, 1.5 mV at slow_cold and 28 mV at fast_hot (operating point of the loop deck, rspread 0.8). At fast_hot the input device on the output side had 67 mV across it against a V_DSAT of 141 mV.

In a copy of the trim deck cut to its code step (tt, rspread 0.8, code 64 to 32 with the replica and fold on), the replica current rang at about 2.9 MHz after the step (-4.1% at 100 ns, +0.40% at 300 ns) and was still 0.066% off its settled value 450 ns after the step, against the 0.05% that a decision allows.

## Cause

The output of a five-transistor amplifier sits at NG, about 0.45 V, while the diode side of its load sits at VDD less V_SG, 0.68 V at tt and 0.87 V at fast_hot. That difference, divided by a gain of only 18 (the input devices are short and the output-side one runs at the edge of saturation, in triode at fast_hot), is the offset at MT.

The replica follows the master's current, and the master's current after a step equals the injected current less the current that returns MT to VREF through the capacitor, because that current leaves MT. The charge involved is fixed by the step (about ΔI × C_NG / gm of the master, 0.44 pC for the 17 uA step at rspread 0.8) whatever the capacitor, so the error at 450 ns depends on how fast and how cleanly mreg returns MT. Lowering mreg's transconductance raised the margin but slowed the return and left a tail of the same sign. Raising it gave a ringing return.

## Fix

mreg is now a current-mirror amplifier: the input pair (W=5u L=2u) works into two PMOS diodes, whose 1:2 copies feed NG directly and through an NMOS mirror. Both pair drains sit on diodes, and the NMOS mirror runs at the master's current density, so both copies end near NG. MT is within 0.4 mV of VREF at every corner and both ends of rspread. One ota bias finger is the tail, so the amplifier draws three times the tail current, 4.5 uA at tt and 3.1 to 6.7 uA over the corners and both ends of rspread.

An rppd of 8.3 kohm in series with the capacitor raises the damping of the return without moving its natural frequency. The capacitor is 47 by 47 um (3.3 pF, 2,209 um2). The input devices were made small (34 fF on MT) because the resistor's own pole falls with the capacitance at MT.

## Attempts

| Version | mreg margin, worst of 6 (deg) | Replica error at 450 ns, worst of 3 corners (%) | MT below VREF, worst (mV) |
|---|---|---|---|
| first cut | 55.6 (fast_hot, 1.25) | 0.066 (tt only) | 28 |
| five-transistor, pair W=4u L=4u, 4.2 kohm, 3.3 pF | 67.1 | 0.037 (fast_hot) | 16 |
| current mirror 1:2, pair W=4u L=4u, PMOS 2u/2u, 8.3 kohm | 62.1 | 0.046 (slow_cold) | 0.4 |
| the same with the pair W=10u L=4u | 56.9 | 0.050 (fast_hot) | 0.4 |
| the same with 1:3 mirrors | 54.1 | 0.007 (fast_hot) | 1.3 |
| pair W=10u L=4u, PMOS 1u/1u, no resistor | 60.9 | 0.163 (fast_hot) | 0.4 |
| pair W=10u L=4u, PMOS 1u/1u, 12.5 kohm | 50.7 | 0.051 (slow_cold) | 0.4 |
| pair W=5u L=2u, PMOS 1u/1u, 8.3 kohm (landed) | 61.3 | 0.029 (fast_hot) | 0.4 |

The step errors of this table were read from the scratch copies at 450 ns and, for the landed version, as the largest error from 450 ns to 1 us. A 2,025 um2 capacitor (3.0 pF) left 59.8 degrees and 0.032%.

## Results

The landed version on the loop bench, `signoff sim signoff/startcal.toml loop --schematic`:

| Corner | mreg margin, rspread 0.8 / 1.25 (deg) | op-amp margin, rspread 0.8 / 1.25 (deg) |
|---|---|---|
| tt | 62.32 / 65.14 | 87.79 / 77.41 |
| slow_cold | 61.87 / 65.59 | 69.94 / 72.02 |
| fast_hot | 61.27 / 63.11 | 86.51 / 70.56 |

On the extracted core at tt the loop bench gave 62.19 and 65.03 degrees for mreg and 87.79 and 77.41 for the op-amp.

The trim bench (`signoff sim signoff/startcal.toml trim --schematic`) prints settle_pct, the replica's error 450 ns after the step from code 64 to code 32. The project row takes it at rspread 0.8:

| Corner | rspread 0.8 | rspread 1 | rspread 1.25 |
|---|---|---|---|
| tt | 0.0003% | 0.0146% | 0.0651% |
| slow_cold | 0.0210% | 0.0497% | 0.1061% |
| fast_hot | 0.0290% | 0.0618% | 0.0360% |

On the extracted core at tt the same bench gave 0.0003%, 0.0140% and 0.0653%. The error still rings at 450 ns at tt and rspread 0.8, where the reading falls near a zero crossing; the largest error from 450 ns to 1 us there was 0.0036% in the scratch copy. The whole IP's calibration at tt (cal bench, schematic) ended at code 49 with 0.077% error and 282 uA, and at rspread 0.8 at code 4 with 0.125% and 323 uA.

mreg adds 0.27 pA/rtHz at an output at 100 kHz at tt (noise deck with a per-device breakdown, code 49), against 0.12 pA/rtHz for the first cut; the noise bench gave 10.478 pA/rtHz per output before and 10.485 after.

## Open

The replica's error after a step is relative, and the step is the same fraction of the current at every rspread (32/214 of it for the step to code 32), while every loop slows as the currents fall. The error at 450 ns is therefore larger at rspread 1 and 1.25 than at rspread 0.8, where the step in current is largest and where the project row reads it. Two of the cases above are steps that the search makes: fast_hot at rspread 1 (the search ends at code 27, so it steps from 64 to 32), 0.062%. At rspread 1.25, and at slow_cold with rspread 1, the search steps up from 64 to 96 instead. Scratch copies of the trim deck with that step gave 0.070% at slow_cold and rspread 1.25, 0.035% at slow_cold and rspread 1 and 0.028% at fast_hot and rspread 1.25. The return of MT is slew-limited there (it rose 82 mV and returned at about 0.5 V/us at slow_cold and rspread 1.25), so the cure is more output current in mreg, not more transconductance.

A 1:3 mirror with a pair of W=2u L=2u, which draws 6 uA at tt, brought every one of these cases to 0.049% or less (0.042% at fast_hot and rspread 1, 0.030% up and 0.041% down at slow_cold and rspread 1.25, 0.049% up at fast_hot and rspread 1.25) with margins of 59.7 to 64.0 degrees. Its operating point in the enable-low state, from which the trim bench starts, failed at slow_cold with rspread 0.8 (gmin stepping, source stepping and the transient fallback all failed). A switch that pulls MT low while EN is low let that case converge but made the one at slow_cold with rspread 1 fail. The landed version converged in every trim run above, so it stays until mreg's off state is made robust.

## On the merged netlists

Once the DAC's steering switches and the rebuilt PMOS mirror were merged, the landed version above lost margin and speed. At commit b6ae357 (`signoff sim` on the schematic) the loop bench gave these mreg margins, and the settle bench the replica's worst error from 450 ns to 1 us after the search's largest steps:

| Corner | mreg margin, rspread 0.8 / 1.25 (deg) | Replica error, rspread 0.8 / 1 / 1.25 (%) |
|---|---|---|
| tt | 54.09 / 58.12 | 0.021 / 0.040 / 0.104 |
| slow_cold | 52.46 / 57.77 | 0.039 / 0.071 / 0.138 |
| fast_hot | 53.64 / 56.57 | 0.023 / 0.038 / 0.046 |

Both rows were missed with that version; the redesign below meets them.

## Second version: damping into MT and a tail boost

### Symptom

Once the DAC's PMOS switches and the PMOS copy's cascodes sat on MT, the loop bench (`signoff sim signoff/startcal.toml loop --schematic`, main at commit 0e82f4c) gave mreg 54.09, 52.46 and 53.64 degrees at tt, slow_cold and fast_hot with rspread 0.8, against 55. The trim bench gave a worst replica error of 0.0715% at slow_cold with rspread 1 and could not start at slow_cold with rspread 1.25 (mreg-off-state.md). Scratch step decks, made from the loop deck with code 64 stepped to 32 or 96 and read as the trim bench reads the replica, agree with the trim bench within 0.003% and gave 0.102% at tt and 0.133% at slow_cold with rspread 1.25.

### Cause

MT now carries 1.22 pF (read from the admittance at MT between 20 and 100 MHz in the loop deck at tt). With the series resistor this puts a pole at 1/(Rz · C_MT in series with C) near 20 MHz, about 20 degrees below the crossover's phase at rspread 0.8. The step response has two limits of its own. Its speed is set by the master through the capacitor, gm/C of the master against the 22 pF on NG, so the slow part of the return cannot be much faster than 60 to 80 ns at rspread 1.25 whatever mreg's gain. Its first 100 to 300 ns were slew-limited, with the replica held 3% off while mreg's whole output, twice the tail, returned MT from 60 to 110 mV away. The resistor value also pulls the corners apart. At slow_cold the return is overdamped and wants less resistance, at fast_hot it rings and wants more, and rppd is 20% higher at slow_cold than at fast_hot.

### Attempts

Figures from the scratch step decks (worst of 18 steps) and the loop bench, schematic core.

| Version | mreg margin, worst of 6 (deg) | Replica error, worst (%) | mreg supply at tt (uA) |
|---|---|---|---|
| main (1:2, 8.3 kohm, 3.3 pF) | 52.5 | 0.133 | 4.7 |
| 4 kohm | 56.8 | 0.136 (fast_hot, 1.25) | 4.7 |
| no resistor | 57.8 | 0.285 (fast_hot) | 4.7 |
| tail doubled | 45.6 | 0.040 | 9 |
| 1:3 mirror, pair W=2u L=2u | 53.2 | 0.068 | 6 |
| 1 pF of the capacitor moved to the VREF-side diode | 50.3 | not run | 4.7 |
| 1:4 and 1:2 mirrors of 0.5u/0.5u, damping and boost, 7 kohm | 56.7 | 0.024 | 5.3 |
| the same with 1u/1u mirrors and the damping copy 1:1 (landed) | 56.9 | 0.037 | 5.0 |

A behavioural tail source of 0.5 to 0.7 times the pair's current difference was tried in scratch decks before the transistor boost was drawn. It halved the errors at slow_cold and tt but, without damping, left 0.07 to 0.09% at fast_hot with rspread 1.25, where MT overshot after the slew. The version with 0.5u/0.5u mirrors gave 12.99 pA/rtHz in the noise bench at tt and rspread 1.25 (code 106), over the 12.9 of noise_high_spread. A per-device noise run of that deck put 2.7 pA/rtHz on mreg. Most of it was flicker of the small PMOS devices and the NMOS copy of the MT side, which was mirrored 1:4 into MT. Damping taken only from a PMOS copy into MT left 50.5 degrees (1.6 times the pair's current) or 12.95 pA/rtHz (3.2 times).

### Fix

mreg keeps its current-mirror amplifier with two additions.

- A second output of the pair drives MT itself, 1.6 times the pair's current each way (xmp from the VREF-side diode, xmn from an NMOS diode that carries the MT side's current 1:1). MT then has a resistance of its own, near 60 kohm at tt. This adds about 5 degrees at the crossover and returns MT after a step without moving NG. At DC the output into NG still forces the pair to balance, so MT stays at VREF, and the second output's mismatch only adds to the master's current.
- A tail boost compares 0.3 of each pair current with a copy of the other 5 to 10% larger and feeds the excess into the tail 2.4 times over. It draws some tens of nA at balance, and during a step it lifts mreg's output to several times its quiescent value.

With the damping in place the outputs go to 1:4 into NG and 1:2 into an NMOS mirror of 1:2, and the tail drops to 0.55 of an ota bias finger. The series resistor is 8 kohm and the capacitor stays at 3.3 pF.

### Results

| Corner | mreg margin, rspread 0.8 / 1.25 (deg) | op-amp margin, rspread 0.8 / 1.25 (deg) |
|---|---|---|
| tt | 58.85 / 62.44 | 92.56 / 85.77 |
| slow_cold | 57.45 / 61.99 | 86.83 / 86.45 |
| fast_hot | 56.87 / 59.49 | 89.14 / 76.75 |

Trim bench of commit 0e82f4c, which then held the search's steps, settle_pct (worst of both steps):

| Corner | rspread 0.8 | rspread 1 | rspread 1.25 |
|---|---|---|---|
| tt | 0.0050 | 0.0070 | 0.0203 |
| slow_cold | 0.0089 | 0.0187 | 0.0388 |
| fast_hot | 0.0022 | 0.0106 | 0.0359 |

The same runs gave a largest step of 0.544 to 0.571%, a smallest step of 0.323 to 0.331% and a trim margin at tt of 4.53 LSB (rspread 0.8) and 21.19 LSB (rspread 1.25). The noise bench at rspread 1.25 gave 12.818 pA/rtHz at tt (code 106) and 12.164 at slow_cold (code 127), against 12.668 (code 105) and 12.086 (code 127) before. The headroom bench keeps every mreg device 155 mV or more above V_DSAT at 1.08 V and reads a master offset of 0.048 to 0.058 mV. mreg draws 5.03 uA at tt and 6.16 uA at rspread 0.8 (loop deck, code 50), against 4.69 and 5.76 uA before. The calibration at tt ended at code 50 with 0.058% and 289.8 uA, and at rspread 0.8 at code 5 with 0.254% and 332.9 uA. At slow_cold it ended at code 77 with 0.166%, and at rspread 0.8 at code 26 with 0.235%. DONE rose at 27.5 us in each run. All these figures are from the schematic core.

The capacitor is 47 by 47 um. The 36 transistors have 50 um2 of gate, and the resistor is 0.5 by 15.6 um. Beside the capacitor they should fit within the 2,500 um2 budget, but no layout has been drawn.

On the extracted core of commit 219109f (`signoff sim` without --schematic) the loop bench gave mreg 58.75 / 62.47 degrees at tt, 57.35 / 61.90 at slow_cold and 56.79 / 59.41 at fast_hot (rspread 0.8 / 1.25), and the settle bench, which now holds the steps, gave 0.0050 / 0.0068 / 0.0198% at tt, 0.0089 / 0.0185 / 0.0390% at slow_cold and 0.0023 / 0.0114 / 0.0379% at fast_hot (rspread 0.8 / 1 / 1.25).
