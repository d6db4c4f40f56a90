# Replica reading in the trim bench

The trim bench reads the replica 450 ns after the search's largest step. Before its code sweep it holds code 64 (the search's first trial), steps to code 32 at 5 us and holds that until the sweep starts at 10 us. The replica's current is read as the drain current of the fold's input cascode (xfold.xinc), which carries the replica current less the half-LSB source. The fold is a schematic block, so the reading is the same whether the core is simulated from its schematic or from its extracted netlist, whose devices are renumbered.

## Symptom

The first version of the step read 3.7 nA before the step and 2.5 nA after it at tt with rspread 0.8 (scratch copy of the deck, schematic core), and REXT stayed at 0 V.

## Cause

The bench holds REPL_EN, COMP_EN and DONE low through the iface cells. Its comment called that the search state, but REPL_EN low turns the replica's cascode gate and the fold off. The sweep's figures are read at the outputs, so nothing had shown it.

## Fix

REPL_EN is now high from the start and falls at 8 us, 3 us after the step and 2 us before the sweep, so the replica and fold are on for the step alone and the sweep runs as before. The settled value is read 2.9 us after the step, and the bench stops with an error if it moved by more than 0.005% in the 0.5 us before. The bench also stops with an error if the transient ended before its stop time or any reading of an output failed, since a failed reading keeps its old value.

With the first cut of mreg the bench's copy gave 0.066% at tt with rspread 0.8; the landed figures are in mreg-loop.md. The trim rows stayed met at every corner on the schematic core: largest step 0.551 to 0.566% and smallest step 0.325 to 0.330% at rspread 1, and a trim margin of 4.24 and 22.27 LSB at tt with rspread 0.8 and 1.25.
