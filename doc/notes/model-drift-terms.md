# Model drift from the set resistor alone

## Symptom

The model's temperature term scaled the output by R_set at the calibration temperature over R_set at each end of the range, so it held the set resistor's drift and nothing of the circuit's own. It also read a part calibrated at an end of the range only at the two ends, so a part calibrated at -40 C was read at -40 C twice and never at 27 C. At tt the term gave -0.195% at -40 C and -0.199% at 85 C, while the drift bench on the whole IP, calibrated at 27 C with the same code, moved the outputs by -0.122% and -0.225%.

## Cause

Two effects were missing. The circuit drifts by itself with the code frozen, mostly through the DAC's share of the master current, whose copy of I_R does not track the reference part exactly over temperature. With the set resistor's drift divided out, the outputs at tt moved by -0.001% at code 0 and +0.14% at code 127 from 27 to -40 C, and by +0.022% and -0.069% from 27 to 85 C, so the circuit's share grows with the code. And the composite set resistor bows between the ends, so from a calibration at either end the largest change is often the reading at 27 C.

## Fix

The model reads every part where it was calibrated and at each of -40, 27 and 85 C that differs from it. Its drift comes from the blocks' own operating points over temperature. After the output noise, `model/decks/noise.sp` holds the analog path in its state after DONE and sweeps the temperature from 85 to -40 C at codes 0 and 127, and the bench keeps the mean output at the calibration temperature and at the three read temperatures. The DAC adds current in proportion to the code, so the output at any code and temperature is taken on the line between the two codes. The circuit's own share at a code is that output's drift with the set resistor's drift (from `resistor.sp`, now read at 27 C as well) divided out. In the Monte Carlo each draw scales its output by the circuit's share at its own code times the set resistor's drift at its own rhigh sheet.

At the model's code the new term reproduces the drift bench of the whole IP within 0.002% at every corner (`signoff sim signoff/startcal.toml model` and `drift`, extracted core):

| Corner | Calibration | Read at | Model, set resistor only | Model, now | Drift bench |
|---|---|---|---|---|---|
| tt | 27 C | -40 C | -0.195% | -0.122% | -0.122% |
| tt | 27 C | 85 C | -0.199% | -0.225% | -0.225% |
| slow_cold | -40 C | 27 C | not read | +0.293% | +0.294% |
| slow_cold | -40 C | 85 C | +0.199% | +0.209% | +0.208% |
| fast_hot | 85 C | -40 C | +0.257% | +0.319% | +0.320% |
| fast_hot | 85 C | 27 C | not read | +0.300% | +0.301% |

The 3-sigma error over resistor spread, mismatch, decision noise and temperature (model_error_3sigma, limit 3%):

| Corner | Before | After |
|---|---|---|
| tt | 1.115% | 1.169% |
| slow_cold | 1.275% | 1.408% |
| fast_hot | 1.114% | 1.373% |

The "before" figures are from the model bench of commit 4f373d7 run the same way, the "after" figures from the bench with the new term. Both are from the model, with inputs simulated on the extracted core and the other blocks' transistor netlists.
