# Resistor spread on top of the corner's sheet resistance

## Symptom

The first model drew the resistor spread (uniform over 0.8 to 1.25) as a factor on the sheet resistance of the corner, the way the benches apply rspread. At fast_hot it gave a calibration yield of 91.6% and a 3-sigma error of 7.5%, and at slow_cold a 3-sigma error of 2.4% (model bench, extracted core). The nominal calibration alone, without mismatch, was 7.7% off at fast_hot and 2.4% off at slow_cold at the ends of the spread.

## Cause

At fast_hot the kit's bcs section sets the rppd sheet to 234 ohm instead of 260, and a further factor of 0.8 leaves I_R at 107.5 uA with code 0. The DAC can only add current, so no code reaches 100 uA. At slow_cold the wcs sheet (286 ohm) times 1.25 runs the search to code 127. Such a draw stands for a resistor 28% below or 37% above the typical value, outside the specified spread of -20 to +25%.

## Fix

The model takes the spread about the kit's typical sheet resistance at the corner's temperature, as the trim_range row does. The bench reads the rppd sheet resistance of the corner's section and of the typical section from the kit's cornerRES.lib, and scales the measured sheet by their ratio. The draws, the error before trim and the error after trim all use this sheet, while the comparison with the transistors uses the corner's own sheet at its rspread. At fast_hot the yield is then 100% and the 3-sigma error 0.94%.

The benches that set rspread at the bcs and wcs corners (noise at 1.25, for instance) still apply it on top of the corner's sheet, which is the harder case.
