# Compliance at the fast, hot crossing

## Symptom

`make crossings` on commit 603eeb5 gave a compliance change of 0.90% over 0.4 to 0.9 V at ff_hot_low (ff, 85 C, 1.08 V, bcs passives), against 0.53% at slow_cold, the corner of the specification's row (transient compliance bench, extracted core). The row's limit of 2% was met, and the cause was not traced at the time.

## Cause

An output's cascode leaves saturation once the output falls below the main device's drain voltage plus the cascode's V_DSAT. The headroom bench (`signoff sim signoff/startcal.toml headroom`, extracted core, NCAS resistor 42 kohm) put the outputs' main drains at 0.383 V at fast_hot, whose process and temperature are those of ff_hot_low and whose NCAS does not depend on the supply. The cascode's V_DSAT there is 0.148 V, so the cascode leaves saturation below 0.53 V. At 0.4 V it has 17 mV across it, and from 0.53 V down the output current follows the main device's own drain conductance as the main drain is pulled down. At slow_cold the main drains sat at 0.290 V and the cascode's V_DSAT is 0.100 V, so the knee lay at 0.39 V, just below the range.

The DC compliance bench at ff_hot_low (`signoff sim crossings/crossings.toml compliance --corner ff_hot_low`, extracted core) shows where the change comes from. Against the value at 0.6 V, the output reads -0.61% at 0.4 V and +0.27% at 0.9 V at ff_hot_low on the 42 kohm netlist, and -0.25% and +0.28% at slow_cold on the 37 kohm netlist, whose knee lies lower still. The upper half of the range, where the cascode is saturated, is the same at both corners, and the difference lies in the lower half.

The two V_DSAT at ff and 85 C add up to 0.417 V (0.269 V for the main device, 0.148 V for the cascode), so no NCAS keeps both saturated at 0.4 V there. The knee can only be moved down as far as the main device's own headroom allows.

## Fix

NCAS was lowered by about 20 mV (NCAS leg resistor 42 to 37 kohm, doc/notes/cascode-headroom.md), which takes the main drains at fast_hot to 0.365 V and the knee to 0.51 V, while the main devices keep 96 mV above V_DSAT there.

| Netlist | Corner | change_pct | at 0.4 V | at 0.9 V | knee_v (2% low) |
|---|---|---|---|---|---|
| NCAS 42 kohm | ff_hot_low | 0.881% | -0.608% | +0.268% | 0.313 V |
| NCAS 37 kohm | ff_hot_low | 0.769% | -0.494% | +0.272% | 0.306 V |
| NCAS 37 kohm | fast_hot | 0.770% | -0.494% | +0.272% | 0.306 V |
| NCAS 37 kohm | slow_cold | 0.522% | -0.245% | +0.280% | 0.222 V |

All four rows are from the DC compliance bench on the extracted core. The transient bench had given 0.903% at ff_hot_low on the 42 kohm netlist; the 0.02% between the two is the settling tail described in doc/notes/compliance-supply-dc.md. The row is held at slow_cold, where the change is 0.52% against 2%.
