# Phase margin of a loop whose phase climbs

## Symptom

With the planted fault `tests/faults/ota_miller_node.patch` (the op-amp's Miller network tied to the diode side of its first-stage mirror), the loop bench printed a phase margin of 301.7 degrees at tt with rspread 0.8 and 296.3 degrees with rspread 1.25, so the loop row passed a loop that is not compensated. Schematic op-amp, extracted core, `signoff sim signoff/startcal.toml loop --corner tt` in a patched copy of the project.

## Cause

The bench took the margin as 180 degrees plus the unwrapped phase of Tian's loop gain at the unity crossing. With the faulted network the unwrapped phase climbs from 0 at DC to +176 degrees at 20 MHz and is +121.7 degrees at the crossing (38 MHz), which is -238.3 degrees modulo 360. The bench assumed that the phase only falls. The fold loop's bench, written from the same pattern, had the same flaw.

## Fix

Both benches (loop and fold_loop) now read a phase above zero at the crossing 360 degrees lower, and report -180 for a loop whose gain at DC has a phase beyond 90 degrees (positive feedback). The faulted loop now reads -58.3 and -63.7 degrees and fails the row; the product's figures are unchanged (77.86 to 88.72 degrees at tt).
