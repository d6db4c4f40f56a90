# Output ratio of the master taken as one number

## Symptom

The first model carried the ratio of an output to the master as one number, the mean over all codes of the dac7 and core bench. Against the whole IP at fixed codes (model bench, tt, extracted core) it read 0.37% low at code 0 and 0.29% high at code 127, and 0.78% low at code 0 at fast_hot, close to the 1% of the project's row on the untrimmed output. At code 50 the two agreed within 0.05%.

## Cause

The DAC current enters at the source of the master's cascode, so the master's cascode carries I_R alone while an output's cascode carries the whole output current. At code 0 both cascodes carry the same current and the main devices see the same drain voltage. As the code rises, the output cascode's V_GS grows and the output main device loses drain voltage against the master's. In the dac7 and core bench at tt the ratio falls from 1.0032 at code 0 to 0.9966 at code 127. A mean over the codes is right only near the middle of the range.

## Fix

The bench keeps the ratio of an output and of the replica to the master at every code, as tables of 128 entries beside the DAC gain, and the model reads the entry of the code in use. The copies of the pmirror were measured as well in a reference-loop bench with their drains held at the whole IP's node voltages (master copy 1.00017, DAC reference copy 1.00005 at tt), so they were not the cause.
