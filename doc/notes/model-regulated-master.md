# Model decks with the regulated master

## Symptom

Once mreg held MT at VREF by driving NG, two of the model bench's DC decks slowed down by an order of magnitude (`signoff sim signoff/startcal.toml model --corner tt --schematic`, before the other blocks changed).

- The code sweep (`model/decks/sweep.sp`) switched one bit at each half step, as it had since the DAC fed the master's cascode source. Every point whose bit changed failed Newton, failed source stepping and fell back to the 10 us power-up transient: in a scratch copy that swept codes 47.5 to 50, six of eleven points took that path, and a point took 2 to 20 s. The whole sweep would have taken well over 30 minutes. Raising the iteration limit (itl2 500) made it slower, not faster.
- The mismatch deck (`model/decks/mismatch.sp`, 25 core copies, 30 fold copies, 200 DAC unit copies and 100 comparator pairs on one real path) was still in source stepping after 13 minutes. The landed deck had converged by source stepping in 105 s. With the fold copies alone, each sunk by an ideal current source, source stepping failed and every point fell back to the transient; with the cores, the units or the pairs alone it converged in one to two minutes.

## Cause

MT is a high-impedance node between PMOS and NMOS cascodes, held at VREF by a loop of high gain. A bit that switches in one step moves its cascode drain by some 0.2 V and the current into MT by up to 64 units at once, and Newton overshoots in the loop. During source stepping every copy attached to the path is solved together with the loop, so each step of the homotopy costs the whole deck, and an ideal current source into a fold whose mirror is not yet on drives the fold's input node without limit.

## Fix

- The sweep's bit levels move linearly from one whole code to the next (`graybit` in `model/decks/analog.inc`), and the sweep takes eight points a code. Newton then follows the switching bit, and only whole codes are read. Both sweeps together take 45 s at tt on a shared machine.
- Each fold copy is sunk by one NMOS of the replica's gate area on the real gate line, and its figure is the ratio of its output to its input current, so the sink's own mismatch cancels. Each core copy takes the master's swept current at the model's code from a source of its own.
- The noise deck, which runs at the model's code, writes its search-state operating point, and the mismatch deck starts from it: a nodeset for every node of the path and, for each copy, the path's own node under the copy's name. The deck then converges by Newton: 106 s at tt, against 105 s for the landed deck.

The whole model bench took 564 s at tt (schematic core, shared machine), against 509 s for the landed design on the same machine in the same hour. It gave agreement 0.0073%, code 50 for both the model and the transistors, untrimmed error 0.0039% and a 3-sigma error over temperature of 1.16%.
