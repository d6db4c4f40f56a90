# Observation pins on the DAC switch gates

## Symptom

The pins CODE[6:0] and DONE were the nets b0 to b6 and done of `startcal_analog`, which drive the steering switches and the dump switches in dac7, each from a single sg13g2_buf_1 in `iface`. With the code frozen after DONE and CLK stopped, the observe bench (`benches/observe.sp`) pulls each pin in turn to the opposite of its level through 1 kohm. On the previous netlists at tt (code 50, extracted core, `signoff sim signoff/startcal.toml observe --corner tt` on a copy of the project with the bench added) the outputs moved by 35% with CODE1 pulled low, 108% with CODE4 and 123% with CODE5. A pin pulled high moved them by 0.003% at most, and DONE pulled low by 0.0004%.

## Cause

Through 1 kohm a minimum buffer's output is pulled 49 to 78% of the supply towards the opposite rail (the least pin swing below), so a bit pulled low turns its DAC units off. The pin and the switch gate were one node, and any load on the pin reached the DAC.

## Fix

`iface` has a sg13g2_buf_1 of its own for each of CODE0 to CODE6 and DONE, fed from the logic-side nets (c0_l to c6_l and done_l). The switch-gate lines b0 to b6, bb0 to bb6, done and doneb are internal nets of `startcal_analog`, whose last eight ports are now the pins. The port list of `startcal` did not change. Each pin carries a 20 fF wire estimate.

## Runs

`signoff sim signoff/startcal.toml observe` with the extracted core and every other block schematic:

| Corner | Code | change_pct | Least pin swing (% of VDD) | CPU time |
|---|---|---|---|---|
| tt | 50 | 0.00041 | 61 | 31 s |
| slow_cold | 77 | 0.00045 | 78 | 206 s |
| fast_hot | 26 | 0.00028 | 49 | 35 s |

The project row `observe_pins` allows 0.05%. The remaining change comes from the pin buffer's extra supply current through the bench's 1 ohm supply resistance. At slow_cold nearly all of the time is the DC trim search, whose trials there take ngspice's transient fallback for their first point.
