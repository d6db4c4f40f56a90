# Run time of the model bench

## Symptom

The first complete run of `model/bench.py` took 5 min 15 s at tt, against 6 minutes a corner and a target of 4. The bench of dac7 and the core took 165 s of it, and one deck with every mismatch structure took 82 s. At slow_cold the deck of the whole IP took 250 s on its own.

## Cause

The DAC bench found a fresh operating point at each of the 128 codes, and each one went through ngspice's dynamic gmin stepping (1.3 s each at tt). The mismatch deck solved 40 cores, 40 folds, 200 DAC units and 100 comparator pairs in one matrix, which took longer than the three groups solved apart (15, 14 and 3 s). At slow_cold several points of the supply sweeps of the trim search fail to converge by continuation, and ngspice falls back to its 30 us transient operating point of trim_search.inc, which is slow.

## Fix

The code of the DAC bench is now one swept voltage, decoded into the seven bit lines by behavioural sources, so the 128 codes are one DC sweep that continues from point to point (5 s at tt). The mismatch structures run as three decks with 25 cores, 30 folds, and 200 units with 100 pairs. The frozen code's outputs are read from the operating point that the search leaves behind, instead of from a sweep of their own. The slow_cold search is left as trim_search.inc runs it, because the noise bench and the model must find the same code.

With these changes the bench took 109 s at tt, 280 s at slow_cold (203 s of it in the deck of the whole IP) and 105 s at fast_hot, each on one thread through `signoff sim` with the machine also running other simulations. slow_cold stays above the 4-minute target.
