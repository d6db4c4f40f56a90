# Master top in the drawn core

## Symptom

Once the placement named the master's cascode drain mt (layout/placement.py, and cells/core.spice through tools/gen_core.py), `make all` stopped at the layout step: layout/core.py raised `ValueError: 'mt' is not in list` while drawing the lower cascode row. The core bench (benches/core.sp) included the level file refloop.spice, which now instantiates mreg, without including mreg's own cell, which the core configuration does not list.

## Cause

The drawing script had no metal2 track or metal3 column for mt. Its cascode rows still carried a track for ng, because the diode-connected master had its cascode drain on the gate line, and the column of ng rose to the ng port. Only the main array's gate tracks need ng now.

## Fix

In the cascode rows, the track that ng used now carries mt. mt has a metal3 column of its own at the right-hand end of the right-hand group (6.0 um from the array's axis, clear of the middle via stacks) that rises to a port labelled mt. The master's main drain m keeps its column but is no longer a port. The common-centroid array, the dummy ring, the tie rails and the Metal4 ground mesh are unchanged. The core bench includes cells/mreg.spice.

The planted layout fault (tests/faults/layout_column_sign.patch) was regenerated against the new column line. With it the right-hand columns, mt included, still start at -1.8 um, so out2 lands on out1 and LVS fails.

## Results

| Check | Figure |
|---|---|
| `make kit-rules` (LU.b and wide-line spacing, the project's own script) | 0 violations |
| `signoff run signoff/core.toml`: DRC | 0 errors |
| LVS of the drawn core against cells/core.spice | match |
| core_compliance, extracted core, slow_cold (code 76) | 0.529% against 2% |
| core_ground, drop from the drawn source network | 0.0065 mV against 0.2 mV |
| planted layout fault | caught by LVS |
| area of the drawn core | 7,008.7 um2 |
