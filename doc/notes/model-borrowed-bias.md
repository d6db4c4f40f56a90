# Model biased at borrowed node voltages

## Symptom

The model's agreement with the transistors was 0.016% at its worst corner, far inside the 1% row, and the design review of the landed IP showed why it said little. The block decks of `model/bench.py` held NCAS, the master's top and the DAC reference at node voltages copied out of an operating point of the whole IP, fed the master and the DAC from ideal copies of the set resistor's current, and sank the fold's input with an ideal source. The transistor figure that the model was compared with was the DC trim search, which decides each bit as the model does, with no comparator, no kickback, no logic and no switching at DONE. So the agreement showed that the parts add up at bias points borrowed from the answer. The model had no term for the drift of the set resistor with the code frozen, and none for noise at the decisions.

## Fix

The SPICE of the model now lives in deck files under `model/decks/`, which the bench includes after the corner's header and netlist. The bench types out only the set resistor's copies (from the segments that `cells/refloop.spice` draws) and one line for each mismatch copy.

- `analog.inc` is the analog path of `startcal_analog` (refloop, dac7, core, filter and fold) with a zero-volt ammeter between each pair of blocks and the logic lines held by sources. Every bias line comes from its real generator.
- `sweep.sp` sweeps the code over every value, once with the replica, fold and half-LSB source on and the pad held at VREF, where the comparator decides, and once with them off, as after DONE. The DAC gain, the copy ratios of the master and the DAC reference, the replica and output ratios and the fold's slope and offset come from these two sweeps.
- `mismatch.sp` places the core, fold, DAC unit and comparator pair copies on the bias lines of one real analog path under the model's own statistical header.
- `noise.sp` runs at the model's own code: the noise of the comparator's input difference from 1 kHz to the clock frequency in the search state, and the output noise split by block after DONE.
- `calibration.sp` runs the whole IP with its comparator and logic from the enable edge to 8 us past DONE, and the model's code and calibrated output are compared with the code and the outputs there.
- `resistor.sp` reads each part of the set resistor at the corner's temperature and at -40 and 85 C.

The replica and output ratios are single figures read at code 64, so the untrimmed row at codes 0 and 127 tests how far the composition of constant ratios holds. The model's drift term scales the output by R_set at the calibration temperature over R_set at each end of the range, with the rhigh sheet drawn apart from the rppd sheet (the kit's bcs and wcs sheets taken as three sigma). The decision noise is drawn anew for each of the seven decisions. The copy ratio 2/13 and the divider 182 are counted from the unit fingers of `pmirror` and `dac7` in the netlist that signoff supplies, and a pytest case fails when they disagree with the cells or with the cal bench.

## Convergence of the code sweep

The first sweep stepped the code in binary order. At tt it took 9 s. At slow_cold each step that flipped several bits failed to converge from the point before it and fell back to source stepping or to the trim search's 30 us power-up transient, and the sweep took 222 s. Blending each bit over the middle of a step did not help (five fallbacks in 509 points). In gray order each step flips one bit, and only the steps that flip bits 4 to 6 still fell back. A point that came from the fallback was off by up to 0.5% in every current, the set resistor's copy included, so the sweep now takes each code twice (at half a step before its value, which decodes to the same bits, and at its value), and the second point converges from the first by Newton alone. The worst spread of I_R over the 128 codes fell from 0.59% to 0.011%, and the bench fails if it exceeds 0.05%. The fallback itself is now 10 us at a 50 ns step, which took 54 s for the slow_cold sweep against 185 s with 30 us at 10 ns. The mismatch deck starts from a lead-in point for the same reason.

A sweep after DONE with the unselected DAC units switched off never converged: with both of a unit's switches open its nodes float, and every code fell back to the transient. The hold sweep therefore keeps the unselected units steered to their dump, and the switching at DONE shows in the comparison with the transient calibration.

Every figure in this note is from `signoff sim signoff/startcal.toml model` or from copies of the decks it wrote, run with ngspice directly, on the core extracted from the drawn GDS with the other blocks as schematics.
