# Operating points of the whole analog part

## Symptom

The benches that freeze the code (noise, compliance, supply) find the code by a search of seven operating points. With the default options every operating point of the whole analog part took about 15 s at tt, because plain Newton and both gmin-stepping methods failed before source stepping found the solution, so the supply bench took 2 min 20 s. At slow_cold a dc sweep of an output, and a transient started right after an operating point, both failed to find their first point ("source stepping failed", then "Transient op failed, timestep too small"), although the same circuit had just converged.

## Cause

The circuit has a zero-current state and several latches, so a cold Newton start wanders. Source stepping is the method that works, because it powers the circuit up from zero as the start-up circuit expects. An analysis run right after `op` in the same circuit starts from a state that ngspice keeps from the last solution and then fails at slow_cold. A PWL source is not scaled by source stepping, so a supply written as PWL breaks the stepping outright. `method=gear` made source stepping itself fail at slow_cold.

## Fix

The frozen-code benches set `.option gminsteps=0`, which sends every operating point straight to source stepping (2 s at tt). After the search the circuit is reloaded with `reset` before the next analysis. Supply and output voltage are swept by slow transient ramps instead of dc sweeps, on zero-volt PWL sources in series with the dc sources. Shown in `signoff sim signoff/startcal.toml supply` and `compliance` at tt and slow_cold. The compliance and supply benches later went back to DC sweeps, from the DC trim search with its 30 us transient fallback for a first point that fails (doc/notes/compliance-supply-dc.md).

## The loop bench

The loop bench's operating point failed gmin stepping at every corner and source stepping too at slow_cold with rspread 1.25, where ngspice fell back to a transient operating point (signoff noted it). The figures were right, but such a point may leave a node unsettled. A `.nodeset` of the loop's own nodes (X at VREF, the gate and cascode lines, the master top and the DAC turnaround) now lets plain Newton converge at all six corner and spread points, with no stepping, and the phase margins are unchanged to 0.001 degree (`signoff sim signoff/startcal.toml loop --at rspread=0.8,1.25` at tt, slow_cold and fast_hot).

Once the loop bench drove the real dac7, core, filter and fold, this nodeset no longer converged at slow_cold, and the bench now goes straight to source stepping instead (doc/notes/refloop-bench-convergence.md).
