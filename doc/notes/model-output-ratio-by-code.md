# Output ratio of the master taken as one number

## Symptom

The first model carried the ratio of an output to the master as one number, the mean over all codes of the dac7 and core bench. Against the whole IP at fixed codes (model bench, tt, extracted core) it read 0.37% low at code 0 and 0.29% high at code 127, and 0.78% low at code 0 at fast_hot, close to the 1% of the project's row on the untrimmed output. At code 50 the two agreed within 0.05%.

## Cause

The DAC current then entered at the source of the master's cascode, so the master's cascode carried I_R alone while an output's cascode carried the whole output current. At code 0 both cascodes carried the same current and the main devices saw the same drain voltage. As the code rose, the output cascode's V_GS grew and the output main device lost drain voltage against the master's. In the dac7 and core bench at tt the ratio fell from 1.0032 at code 0 to 0.9966 at code 127. A mean over the codes is right only near the middle of the range.

## Fix

The model keeps the ratio of the replica and of an output to the master at every code, as tables of 128 entries beside the DAC gain, and reads the entry of the code in use. Both tables come from the two code sweeps of `model/decks/sweep.sp`: the replica and the master from the sweep in the searching state, the outputs from the sweep in the hold state. The copies of the pmirror were measured as well in a reference-loop bench with their drains held at the whole IP's node voltages (master copy 1.00017, DAC reference copy 1.00005 at tt), so they were not the cause.

For a time the bench read both ratios at code 64 alone, after the DAC was moved into MT and the master's cascode carried an output's current at every code. With the tables the model reproduces its own sweep at every code by construction, so the untrimmed row now compares the model with the outputs of the whole analog part (`model/decks/whole.sp`, the real interface cells and the pins' loads, unselected DAC units switched off as after DONE) frozen at codes 0, 64 and 127. At tt that comparison gave 0.0129% (`signoff sim signoff/startcal.toml model --corner tt`, extracted core).
