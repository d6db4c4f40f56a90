# Design notes

Each note records one design failure met while the IP was built: what was seen, its cause and its fix.

Every note names the bench and corner behind each of its figures and the netlist they came from. Until the core was drawn, every figure was from a schematic simulation (hand-written transistor netlists in ngspice with the kit's models). The notes written since then (core-ground-mesh, fold-replica-drain, refloop-bench-convergence, loop-margin-phase-wrap and the ones after them) say where the core was the netlist extracted from the drawn GDS and where a figure comes from the drawn geometry itself (the ground drop of layout/core.py). The notes whose names begin with model- give figures of the model bench (`model/bench.py`), which simulates its inputs on the extracted core and the other blocks' transistor netlists and computes the rest in `model/startcal.py`; each says which of its figures are simulated and which are the model's. A note that used ideal sources in place of a block says so. The figures were not rerun on later versions of the cells; the current figures are in the README's results table and the run it names.
