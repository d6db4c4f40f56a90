# Noise of the gate filter resistor

## Symptom

The filter between the master's gate line and the four outputs' gates was an rppd of about 500 ohm (W = 4 um, L = 7.4 um) with a 3.8 pF cap_cmim, and its comment said that the resistor was small enough to add no noise at 100 kHz. The model bench of the clean-clone CI run of commit 49db9fd split the noise of output 1 by block (code frozen, extracted core) and gave the filter resistor 2.24 pA/rtHz at tt and 2.53 pA/rtHz at slow_cold, the eighth largest term of a total of 10.65 and 11.09 pA/rtHz.

## Cause

The resistor's thermal noise voltage reaches every output's gate directly, and the output turns it into a current through its gm of about 0.8 mS. At 497 ohm that is 2.9 nV/rtHz times 0.8 mS, 2.3 pA/rtHz. The filter's pole, 1 / (2 pi R C), lay at 84 MHz (497 ohm, 3.8 pF), far above 100 kHz, so the capacitor filters nothing in the band where the noise is specified and only the resistor's own noise is seen there. A pole at 100 kHz or below would need a resistor near 50 kohm and over 30 pF, and the gate_leakage row (gate current through the resistor at 85 C) bounds the resistor to tens of kohm.

## Fix

The resistor is now rppd W = 10 um, L = 2 um: 58.9 ohm at tt, 64.0 ohm at slow_cold (wcs, -40 C) and 53.9 ohm at fast_hot (bcs, 85 C), from an operating point of the kit's model. Its noise scales with the square root of the resistance, so it adds 0.77 pA/rtHz at tt and 0.87 pA/rtHz at slow_cold, below 1 pA/rtHz at every corner. The filter stays as RF isolation of the output gate line, with its pole near 700 MHz, and the comments in cells/filter.spice say so.

## Results

From `signoff sim signoff/startcal.toml noise` and `leakage` with the 60 ohm filter and the 37 kohm NCAS resistor (extracted core, code from the DC trim search):

| Run | Code | in_pa (pA/rtHz) or shift | Before, commit 49db9fd |
|---|---|---|---|
| noise, tt | 50 | 10.44 | 10.65 |
| noise, slow_cold | 71 | 10.83 | 11.09 |
| noise, fast_hot | 29 | 9.98 | 10.11 |
| noise, tt, rspread 1.25 | 109 | 13.91 | not in that run's table |
| noise, slow_cold, rspread 1.25 | 127 | 13.97 | 14.20 |
| noise, fast_hot, rspread 1.25 | 82 | 12.92 | not in that run's table |
| gate_leakage shift_pct, fast_hot at 85 C | 51 (fixed) | 0.00025% | 0.0021% |

The noise rows (15 pA/rtHz) are met. The stretch row of 8 pA/rtHz is still missed.
