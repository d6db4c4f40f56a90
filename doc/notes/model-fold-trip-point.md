# Fold transfer measured away from the trip point

## Symptom

The fold is described in the model by a slope and an offset, I_rext = a (I_repl - h I_R), found from two sink currents of 100 and 90 uA. With the fold's output on a 6 kohm resistor, as REXT is in the IP, the offset came out at 0.22 LSB instead of the half LSB that the two DAC units in series provide (model bench, tt). In the mismatch copies the offset spread was 40% of its value.

## Cause

On a resistor the fold's output voltage falls with the current (0.6 V at 100 uA, 0.54 V at 90 uA), while its input is held at VREF. The output cascode's conductance then adds to the slope, and the offset absorbs the difference. In the mismatch copies the ratio error of a copy depends a little on the current, and a straight line through two close points turns that into a large error of the offset.

## Fix

The fold's output is held at VREF by a source, which is the voltage at which the comparator decides. The nominal offset is then 0.50 LSB at every corner. The spread that the model draws is that of the whole transfer at 100 uA with the output at VREF, which holds both the mirror and the half-LSB source, and the offset stays at its nominal value.
