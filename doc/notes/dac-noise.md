# DAC reference noise

## Symptom

A .noise run on dac7, core and filter at code 51, with ideal current sources in place of refloop, gave 8.0 pA/rtHz at 100 kHz on one output at tt. The DAC reference chain alone gave about 6 pA/rtHz, against about 2 pA/rtHz in the plan's noise budget.

| Contributor at 100 kHz, tt, code 51 | pA/rtHz |
|---|---|
| output main device | 5.4 |
| master main device | 5.4 |
| PMOS reference diode (28 units) | 4.2 to 4.8 |
| NMOS turnaround, each side | 2.4 (3.4 before the change) |
| DAC units of bit 5 | 2.8 |
| filter resistor | 2.2 |

## Cause

Every device in the reference chain carries only 12 uA, and its noise reaches the output multiplied by code/28. The thermal noise of the PSP devices in moderate inversion is close to twice the textbook figure, and flicker noise adds to it at 100 kHz. Quadrupling the unit area (W=2u L=8u) lowered the reference diode term only from 4.8 to 4.2 pA/rtHz, which shows that its thermal noise dominates.

## Fix so far

The turnaround was moved to its zero-temperature-coefficient point, gm/ID 5.3 at tt (see dac-turnaround-drain.md), which cut its share by a third. The total from these blocks is 7.4 pA/rtHz at tt and 7.6 at slow_cold, both at code 51. The reference chain grows with the code, so at code 74 (slow_cold with refloop) and code 110 (rspread 1.25) the DAC share alone is estimated at 8 and 12 pA/rtHz. Lowering the PMOS unit gm/ID further needs more headroom between dg and the turnaround output than slow_cold leaves. The noise row at rspread 1.25 is therefore at risk and must be checked with refloop in place.
