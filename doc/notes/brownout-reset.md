# Code lost in a supply dip with the clock stopped

## Symptom

CLK may stop once DONE is high. In a whole-IP run with the code calibrated and CLK stopped, a supply dip to 1.0 V for 2 us at 40 us tripped PGOOD, and IOUT1 fell from 99.9 to 78.6 uA and stayed there. PGOOD reached the logic as part of its asynchronous reset (`rst_n = en & pgood`), so the dip cleared the code and DONE, and with no clock nothing could calibrate again. A dip to 0 V leaves the flip-flops with no defined state at all, and the logic had no power-on reset to clear them.

## Cause

PGOOD had two jobs in one reset: holding a calibration off until the supply is good, and clearing the logic. The second is only needed where the flip-flops may have lost their state, far below the PGOOD trip. A PGOOD level also says nothing about whether the supply went that low.

## Fix

The logic (`rtl/sar.sv`) now has two resets. EN alone clears everything, DONE included, and loads the fallback code (`FALLBACK_CODE`, 50, the code that the DC trim search finds at tt). PGOOD holds the sequencer, the SAR and the synchroniser in reset only while DONE is low, so a PGOOD fall before DONE still restarts the search once PGOOD returns, and after DONE it changes nothing. The code therefore sits at the fallback code, near 100 uA, before a calibration and after any clear.

A power-on reset cell (`cells/por.spice`) compares half the supply, from an rhigh divider, with the threshold of a weak NMOS, so it responds to a level and a slow supply ramp gets its reset as a fast dip does. Its output gates the EN receiver in `iface` (an and2 in place of the buffer), so the logic sees a power-on reset as EN low, and no port of `refloop`, `startcal_analog` or `startcal` changed. EN low turns the cell off, so it draws nothing then. The `pgood` bench (slow supply ramps, schematic) gave these levels:

| Corner | Reset releases at (V) | Reset asserts at (V) |
|---|---|---|
| tt | 0.730 | 0.629 |
| slow_cold | 0.870 | 0.723 |
| fast_hot | 0.612 | 0.534 |
| slow_cold, 20 mismatch samples (before the EN switches were added) | 0.858 to 0.880 | 0.701 to 0.746 |

The reset asserts well below the 1.0 V dip at every corner (project row `por_assert`, at most 0.95 V) and releases above about 0.5 V (row `por_release`), below which PGOOD's own output was seen high in the same bench (up to 0.32 V at 0.38 V supply at fast_hot) because its comparator does not yet work. An earlier cut with a long PMOS as the detector's load released at about 0.3 V at tt, because in weak inversion the load's current grows faster with the supply than the detector's, and a first hysteresis device with its gate and source across the full supply held the output high until the supply was below 0.3 V at slow_cold. The load is now rhigh, and the hysteresis device is a quarter of the detector on the same tap.

Note that in ngspice the verilated logic keeps its state through any dip. Its bridges read the `iface` outputs against a fixed half of the corner's supply, so a deep dip also reads as EN low there, with or without the power-on reset. The power-on reset is therefore shown by the `pgood` bench, and the `brownout` bench shows the logic and the analog blocks together.

## Runs

The `brownout` bench (`benches/brownout.sp`) runs the whole IP with the verilated logic, EN at 1 us and CLK stopped after 28 cycles, past DONE. The supply dips at 29 us with 1 us edges and is held for 2 us at the parameter `dip`. With dip 1.0 the outputs are read over the last microsecond, 6 to 7 us after the supply is back. With dip 0 the code and DONE are read 0.9 us after the supply is back, then CLK runs again and the outputs are read over the last microsecond, 49 to 50 us later.

| Corner, dip | done | code | Code change from the fallback | err_pct | CPU time |
|---|---|---|---|---|---|
| tt, 1.0 V | 1 | 50 | | 0.067 | 2 min 56 s |
| slow_cold, 1.0 V | 1 | 71 | | 0.173 | 2 min 45 s |
| tt, 0 V | 0 (1 again at the end) | 50 | 0 | 0.073 | 5 min 39 s |
| fast_hot, 0 V | 0 (1 again at the end) | 50 | 0 | 0.086 | 5 min 30 s |

These runs used the schematics, with the core extracted. In the 1.0 V runs PGOOD fell during the dip (`pgood_fell` 1 at slow_cold; the tt run predates that figure), and the outputs came back to their calibrated values (0.173% at slow_cold is the calibrated error of `cal` there). In the 0 V runs the logic was cleared to the fallback code, and the calibration after the restart brought the outputs back within 0.09%. The project rows run the 1.0 V dip at slow_cold, where PGOOD trips most readily and the outputs sag most, and the 0 V dip at fast_hot, where the fallback code (50) is furthest from the trimmed one (28), so the restarted calibration has the most to correct. The 20 ns step limit of `cal` was kept and converged through both dips.
