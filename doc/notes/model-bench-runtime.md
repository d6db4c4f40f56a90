# Run time of the model bench

## Symptom

The first complete run of `model/bench.py` took 5 min 15 s at tt, against 6 minutes a corner and a target of 4. The bench of dac7 and the core took 165 s of it, and one deck with every mismatch structure took 82 s. At slow_cold the deck of the whole IP took 250 s on its own.

## Cause

The DAC bench found a fresh operating point at each of the 128 codes, and each one went through ngspice's dynamic gmin stepping (1.3 s each at tt). The mismatch deck solved 40 cores, 40 folds, 200 DAC units and 100 comparator pairs in one matrix, which took longer than the three groups solved apart (15, 14 and 3 s). At slow_cold several points of the supply sweeps of the trim search fail to converge by continuation, and ngspice falls back to its 30 us transient operating point of trim_search.inc, which is slow.

## Fix

The code of the DAC bench is now one swept voltage, decoded into the seven bit lines by behavioural sources, so the 128 codes are one DC sweep that continues from point to point (5 s at tt). The mismatch structures run as three decks with 25 cores, 30 folds, and 200 units with 100 pairs. The frozen code's outputs are read from the operating point that the search leaves behind, instead of from a sweep of their own. The slow_cold search is left as trim_search.inc runs it, because the noise bench and the model must find the same code.

With these changes the bench took 109 s at tt, 280 s at slow_cold (203 s of it in the deck of the whole IP) and 105 s at fast_hot, each on one thread through `signoff sim` with the machine also running other simulations. slow_cold stays above the 4-minute target.

## Without the transient calibration

The model bench of commit 4f373d7 took 420 s of CPU at tt, 717 s at slow_cold and 513 s at fast_hot (`signoff sim signoff/startcal.toml model`, one corner at a time, extracted core, on a machine shared with other simulations). The transient calibration of the whole IP took 250, 396 and 314 s of that, and the single mismatch deck 71, 75 and 68 s.

The transient is gone. The model is compared instead with the whole analog part at DC (`model/decks/whole.sp`, benches/frozen.inc with the real interface cells and the pins' loads): the trim search decides each bit where the comparator bench puts the comparator's mean offset, and the outputs are read with the code frozen, the replica and fold off and the unselected DAC units switched off, at the code found and at codes 0, 64 and 127. The model's decks never hold this netlist. What the DC search cannot show, kickback, settling within a decision, the logic and the switching edge at DONE, is judged on the whole IP's transient by the cal rows at every corner. Against the transient the agreement had been 0.0102%, 0.0042% and 0.0709% at tt, slow_cold and fast_hot, and against the DC search it is 0.0006%, 0.0052% and 0.0709%, with the same codes.

The cores of the mismatch run have a deck of their own. Solved in one matrix with the fold, DAC unit and pair copies, the gate lines that every core copy shares gave the sparse solver enough fill-in to take 40 s for 34 Newton iterations at tt, where the cores alone take 2 s and the rest 11 s. KLU would solve the whole deck at once, but it refuses a nodeset on a node without a diagonal entry (a node between two kit resistors, or one that only gates and sources touch), and the deck depends on its nodesets.

The noise deck now starts from nodesets of every node at the model's code, taken from the searching sweep, which writes all its points to a binary raw file for this (about 20 MB a corner, removed once read). From scratch, source stepping had needed 6,600 iterations (57 s) for that point at slow_cold, and the decision-noise analysis as much again. From the nodesets Newton takes 5 iterations, and the noise deck at slow_cold fell from 118 s to 46 s with its figures unchanged to 0.005%. Its operating point after DONE, which had come from the 10 us transient fallback there, now converges by source stepping, and the output noise moved from 10.1206 to 10.1201 pA/rtHz.

With both changes, `signoff sim signoff/startcal.toml model --samples 0 -j 2` took 739 s of CPU for its three runs on the same shared machine (196 s at tt, 318 s at slow_cold, 227 s at fast_hot), against 1,650 s for the bench of commit 4f373d7, with every row's figure as in the run without the nodesets. What remains is spread out:

| Deck | tt | slow_cold | fast_hot |
|---|---|---|---|
| code sweeps | 51 s | 61 s | 60 s |
| comparator bench | 41 s | 57 s | 53 s |
| noise and hold state over temperature | 34 s | 46 s | 33 s |
| mismatch, cores and the rest | 43 s | 43 s | 50 s |
| whole analog part at DC | 27 s | 111 s | 30 s |

The comparator bench is `benches/comparator.sp` as the comparator rows run it, eleven transients with a reload each. At slow_cold the whole part's reading at code 127 fails source stepping and takes the 30 us transient fallback.
