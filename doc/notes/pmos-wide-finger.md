# Wide PMOS fingers in the kit's model

## Symptom

A DAC steering switch drawn as one finger of 64 um (L 0.13 um) dropped 187 mV at 25 uA at slow_cold, where one of 16 um had dropped 35 mV at the same current. The wider switch left the bit 6 cascode 9 mV into triode. The operating points came from a copy of the headroom bench's deck with the code set directly (schematic core, slow_cold, code 76, 1.08 V).

## Cause

The kit's sg13_lv_pmos model gives less current per micron on a finger wider than about 14 um, and the loss grows quickly with the finger's width. Single-device operating points at tt (V_SG 0.6 V, V_SD 0.6 V, L 0.5 um) gave:

| Finger width (um) | 4 | 10 | 14 | 16 | 18 | 20 | 30 | 50 |
|---|---|---|---|---|---|---|---|---|
| current per um (uA) | 4.73 | 4.58 | 4.51 | 4.36 | 3.97 | 3.39 | 1.20 | 0.32 |

The same total width drawn as fingers of 4 um gives 4.73 uA/um whatever the total, and at ss and -40 C a 20 um finger loses 36%. The NMOS model shows no such loss (its current per micron rises slightly with finger width up to 20 um). A drawn device is not expected to lose current per micron as its finger widens, so a netlist with wide PMOS fingers is simulated as a weaker device than the one drawn. The model card was not traced to find the parameter behind it.

## Fix

Every PMOS in dac7 has fingers of 8 um or less (the generator splits wider switches), and the fold's input and output cascodes on dcas now have 25 fingers of 8 um in place of 10 of 20 um, at the same total width.

## Devices still drawn as wide fingers

These are matched sets, so their ratios hold, but their bias points are those of weaker devices than drawn:

| Cell | Devices | Finger width (um) |
|---|---|---|
| fold | input and output units (xind*, xoutd*) | 20 |
| pmirror | cascodes of the pass device and of every copy | 16 |
| cbias | PCAS leg cascode finger (xpcasa) | 16 |
