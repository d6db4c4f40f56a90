# PGOOD rising trip too close to the minimum supply

## Symptom

The rising trip of `pgood` was 1.053 V at slow_cold, and its comparator's offset, referred to the supply, had a sigma of 6.7 mV, so the trip stood about 4 sigma below the 1.08 V minimum supply. A part at the far end of that spread would never see PGOOD rise at 1.08 V and would never calibrate. The block also had no deglitch, so any supply glitch that crossed the trip moved PGOOD.

## Cause

The divider sets the trip by a ratio of rppd resistors (tap 0.5695 of the supply, against VREF), so the nominal trip hardly moves between corners. Its spread comes from the comparator's input pair (4 by 1 um each, 4 um2) and loads (2 by 0.5 um, 1 um2). The pair's offset is multiplied by 1/0.5695 on the way to the supply.

## Fix

The input pair is now 20 by 2 um (40 um2 each, four fingers) and the loads 4 by 2 um (8 um2), which keeps the pair in weak inversion at the same tail current and leaves the load's share of the offset small. The divider and the hysteresis are unchanged. The comparator's output now reaches the output gate through rhigh (0.41 Mohm) and cap_cmim (1 pF), so PGOOD moves about 0.3 us after the comparator and a shorter glitch moves no PGOOD edge. The hysteresis switch is driven from the undelayed side, so the delay adds no chatter at the trip.

The `pgood` bench (`benches/pgood.sp`) ramps the supply at 3 mV/us through the trip, up and down, with the reference loop and its real loads, and reads the supply where PGOOD crosses half the supply. On the schematic it gave:

| Corner | Rising trip (V) | Falling trip (V) |
|---|---|---|
| tt | 1.0526 | 1.0371 |
| slow_cold | 1.0576 | 1.0386 |
| fast_hot | 1.0432 | 1.0321 |
| slow_cold, 20 mismatch samples | 1.0531 to 1.0604 (sigma 2.2 mV) | 1.0343 to 1.0416 |

The rising trip's sigma fell from 6.7 to 2.2 mV, and the worst of the 20 samples at slow_cold is 1.0604 V, under the 1.07 V of the project row `pgood_rise_cold`. The row `pgood_rise_floor` keeps the nominal rising trip above 1.0 V at every corner, so no calibration starts below 1.0 V. The falling trip stays above 1.02 V, where the `replica` bench checks the replica just below the PGOOD trip, so that bench still covers the lowest supply of a calibration.

The mismatch samples come from a 145 us ramp that ran through the trip at the same 3 mV/us as the 86 us ramp that the bench now uses. The nominal figures in the table were rerun on the 86 us ramp and gave the same values to 0.1 mV. Each nominal run took about 16 s of CPU time.
