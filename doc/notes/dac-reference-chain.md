# DAC reference chain noise at high codes

## Symptom

Every DAC unit mirrors the reference diode's gate, so the noise of the reference chain (the pmirror's DAC copy, the NMOS turnaround and the reference units) reaches the master multiplied by the code over the reference's unit count. At the high end of the resistor spread the code is largest, and the output noise there was above the 12.9 pA/rtHz that the 25 uA tap to come needs of the shared noise. The noise bench on the first cut of the regulated master (schematic core) gave:

| Corner | rspread 1 (code) | rspread 1.25 (code) |
|---|---|---|
| tt | 10.48 (49) | 13.95 (105) |
| slow_cold | 11.26 (76) | 14.20 (127) |
| fast_hot | 11.10 (25) | 14.75 (74) |

## Cause

The split by block below comes from .noise of output 1 with ngspice's per-device summary, run on a copy of the noise bench's deck with the code set directly and the supply at the corner's value (schematic core), in pA/rtHz at 100 kHz:

| Block | slow_cold, rspread 1.25, code 127, before | after | fast_hot, rspread 1.25, code 75, before | after |
|---|---|---|---|---|
| DAC reference units | 7.16 | 4.69 | 4.19 | 3.29 |
| DAC turnaround | 5.83 | 4.85 | 3.25 | 3.20 |
| DAC units of the selected bits | 3.40 | 3.15 | 2.64 | 2.86 |
| DAC dump pull-up | 0.00 | 0.00 | 6.10 | 0.02 |
| mreg | 0.11 | 0.13 | 7.85 | 0.12 |
| pmirror DAC copy and its resistors | 5.16 | 5.13 | 3.33 | 3.93 |
| pmirror pass device and its resistors | 4.98 | 4.97 | 4.41 | 5.30 |
| output 1 main device and cascode | 3.77 | 3.77 | 4.01 | 3.75 |
| master main device and cascode | 3.77 | 3.77 | 3.42 | 3.75 |
| op-amp | 3.31 | 3.30 | 3.80 | 4.45 |
| pmirror master copy and its resistors | 2.97 | 2.97 | 3.22 | 3.78 |
| set resistor | 1.99 | 1.99 | 1.83 | 2.19 |
| all others | 1.18 | 1.18 | 2.12 | 1.26 |
| total | 14.20 | 12.63 | 15.00 | 11.87 |

The fast_hot rows before the change come from the forward-biased switch wells of doc/notes/dac-switch-well.md: once DONE had risen, the junctions fed MT from VDD, and mreg's noise on MT and the dump pull-up's noise passed into the master through them.

At slow_cold the reference chain carried 12 uA. Channel noise (the model's idid and igig terms, both white) made up 77% of a reference unit's noise power at 100 kHz and 91% of a turnaround finger's, and flicker the rest. The white part falls only with gm/ID or with more current, and both units and turnaround are held in gm/ID:

- A unit, its cascode and its steering switch into MT have VDD - VREF (0.48 V) at 1.08 V, and at fast_hot the unit at W/L 1/4 already needs 0.226 V of it (doc/notes/cascode-headroom.md). A longer unit lowers its noise but leaves the bit cascode under 50 mV.
- The turnaround's V_GS is the drain of the pmirror's DAC copy cascode. At V_DSAT 0.39 V (fast_hot) that cascode kept 19 mV, at 0.36 V 71 mV.

## Fix

The reference diode now carries 24 uA: the turnaround mirrors its 12 uA 2:4, three fingers into the reference diode's node and the fourth through the rppd drop that makes dcas, so the cascode line needs no diode of its own and its 6 uA is no longer lost. The reference holds 56 units, so each still carries one LSB (I_R/182) and the code's weight is unchanged. Relative to the DAC's current, the reference units' noise power halves and the turnaround's falls by about a quarter. The turnaround fingers are 5 by 16 um (V_DSAT 0.357 V at fast_hot and 1.08 V), and the unit is 1.5 by 6 um, the same W/L at 2.25 times the area, against flicker.

The turnaround, reference and cascode line draw 36 uA at tt, 6 uA more than before. The units now take 1,650 um2 of gate against 680 um2, and the whole DAC about 2,200 um2 against 1,160 um2, more than the 1,500 um2 that the area budget gives the block's layout.

Attempts on the way, each with the same split at slow_cold and tt, rspread 1.25, on the scratch deck:

| Change from the first cut | slow_cold (pA/rtHz) | tt (pA/rtHz) |
|---|---|---|
| none | 14.20 | 13.95 |
| turnaround 2:3 (42 reference units, a separate leg) | 13.37 | 13.28 |
| turnaround 2:4 (56 reference units, a separate leg) | 12.94 | 12.93 |
| cascode-line finger through the reference, turnaround 2:3 and 1 | 12.91 | 12.91 |
| and turnaround fingers 5 by 16 um | 12.84 | 12.85 |
| and units 1.5 by 6 um | 12.63 | 12.68 |

## Results

The noise bench after the change (schematic core):

| Corner | rspread 1 (code) | rspread 1.25 (code) |
|---|---|---|
| tt | 10.08 (50) | 12.68 (105) |
| slow_cold | 10.40 (76) | 12.63 (127) |
| fast_hot | 9.68 (25) | 11.87 (75) |

The project row noise_high_spread is held to 12.9 pA/rtHz. The trim bench at tt gave a largest step of 0.556% (0.553% at rspread 0.8, 0.559% at 1.25), a smallest of 0.327%, and 4.24 LSB of range at rspread 0.8 and 21.6 LSB at 1.25; at slow_cold and fast_hot the largest steps were 0.547% and 0.561%.
