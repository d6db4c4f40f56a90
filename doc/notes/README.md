# Design notes

Each note records one design failure met while the IP was built: what was seen, its cause and its fix.

Every note names the bench and corner behind each of its figures and the netlist they came from. Until the core was drawn, every figure was from a schematic simulation (hand-written transistor netlists in ngspice with the kit's models). The notes written since then (core-ground-mesh, fold-replica-drain, refloop-bench-convergence, loop-margin-phase-wrap and the ones after them) say where the core was the netlist extracted from the drawn GDS and where a figure comes from the drawn geometry itself (the ground drop of layout/core.py). No figure in these notes comes from the model, which is not built yet. A note that used ideal sources in place of a block says so. The figures were not rerun on later versions of the cells; the current figures are in the README's results table and the run it names.
