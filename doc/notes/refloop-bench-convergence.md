# Reference-loop benches with the real loads

The loop, bias_start and dead_start benches drive dac7, core, filter and fold through benches/refloop_core.inc in place of the former stand-in load. With these blocks in place the benches' operating points stopped converging at the cold corners, and one start-up case passed when it should not have. The figures below come from `signoff sim` of the benches or from op-only copies of their decks, with the core extracted from its layout (capacitance only) and every other block schematic, except where a schematic core is named.

## Loop bench operating point

The `.nodeset` described in bench-operating-point.md no longer let plain Newton converge. In op-only copies of the loop deck (schematic core, code 50), plain Newton failed at every corner and spread, gmin stepping at most of them, and at slow_cold with rspread 0.8 ngspice fell back to a transient operating point. Adding the new nodes to the nodeset (dac reference and cascode lines, DAC unit drains, fold nodes, replica drain and REXT, written as functions of vdd, rspread and the code) gave clean Newton at tt and fast_hot but not at slow_cold. The slow_cold solution (108 nodes, rounded to 10 mV) converged when given as a full nodeset, while a 35-node subset converged or failed depending on how one value was written (0.6 against 0.600). A partial nodeset therefore can't be relied on.

The loop has 64 to 69 dB of gain at DC, and the DAC, fold and op-amp add several high-impedance nodes that a partial guess leaves far from the solution. With `reltol=1e-4` source stepping failed as well at slow_cold and rspread 1.25.

The loop bench has no transient, so it now sets `.option gminsteps=0` with the default reltol, no `method=gear` and no nodeset. Every operating point goes straight to source stepping, which powers the circuit up from zero as the start-up circuit expects. Source stepping completed with no transient fallback at rspread 0.8 and 1.25, at tt, slow_cold and fast_hot with codes 0, 50 and 127, and at the four crossings with code 50. A run takes about 6 s.

## Start-up benches

The initial operating points of bias_start (EN low at full supply, or the supply at zero before a ramp) and of dead_start (the state of no current, held by `.ic`) failed gmin and source stepping at slow_cold and ss_cold_high, and ngspice fell back to a transient operating point. At ss_cold_high that fallback dropped the `.ic` of dead_start, so the loop started already running and the bench reported 0 us, a false pass. With no current in the loop, many nodes of dac7 and the fold (turnaround, reference diode, cascode line, unit drains) are held only by leakage, which is femtoamperes when cold. Which case failed changed with the code and with the netlist (schematic or extracted core), so each failure had to be taken as a symptom of the whole class.

Both decks now set `.option rshunt=1e11`, a 100 Gohm conductance from every node to ground that adds at most 13 pA. An op-only sweep of bias_start (EN step and 1 us ramp) and dead_start at tt, slow_cold, fast_hot and the four crossings, at codes 0, 50 and 127 (63 operating points), gave two transient fallbacks with 1e12 and none with 1e11 or 1e10. The `.ic` of dead_start also holds the DAC reference at its state of no current (idac at 0, dg and dcas at VDD) and ngf and rgate at 0. The bench reports 1000 us when x starts above a tenth of VREF, so a dropped `.ic` fails instead of passing.

The shunt also sets the op-amp's first-stage output, which floats while EN is low. In the EN-low state at slow_cold it sat at 0.49 V with the shunt and at 1.07 V without, and the EN-step settling of bias_start rose from 0.40 us to 1.41 us. The lower value puts the drivers partly on against the kick, which is the harder start, and dead_start covers the extreme of that case (first stage at 0).

The 1 ms ramp of bias_start stopped with "timestep too small" at xdac.turn_src near the end of the ramp (0.98 ms at ss_passives_bcs, 0.87 ms at tt with code 0) under a step limit of 500 ns. The limit is now tramp/5000 (200 ns), and the run takes about 35 s.

## Results

| Row | tt | slow_cold | fast_hot | worst crossing |
|---|---|---|---|---|
| loop phase margin, rspread 0.8 / 1.25 (deg) | 88.72 / 77.86 | 70.70 / 74.11 | 86.43 / 70.07 | 67.34 (ff_hot_low, 1.25) |
| bias_start settling, EN step (us) | 0.22 | 1.41 | 0.15 | 1.09 (ss_passives_bcs) |
| dead_start settling, worst of x, ncas and iout1 (us) | 1.53 | 2.32 | 2.20 | 2.72 (ff_passives_wcs) |

Codes 0 and 127 moved the phase margin by less than 0.05 degree and the settling figures by less than 0.25 us. The supply ramps of 1 us and 1 ms settle by the time VDD reaches 99% at every corner. In dead_start the ncas line and iout1 settle last, within 0.25 us of each other, and x settles 0.1 to 1.3 us before them.

## Loop bench with the regulated master

With mreg in the loop, source stepping of the loop deck failed at every corner and ngspice fell back to its transient operating point, which runs the loops' own dynamics. That passed for the design, but it voided the planted fault ota_miller_node: with the Miller network on the wrong node the op-amp loop does not settle, and the fallback at fast_hot with rspread 1.25 stopped with "timestep too small", so the loop row had no value there and the fault was reported as not caught in the clean-clone CI run of commit 7c3a577. A 10 ns fallback step gave a value, but from a state that was not the operating point (1.9 dB of loop gain at DC) and after 385 s.

Source stepping scales every independent source together, the 0.6 V reference with the supply. A DC sweep of the supply alone, with the reference held at 0.6 V, converged at every point from zero to 1.32 V in an op-only copy of the deck. The reference source of the loop bench is now `min(vref, supply)`, as a reference on the same rail behaves; with the supply above 0.6 V, as at every corner, it is VREF exactly. Source stepping then completed at all six corner and spread cases, for the design and for the fault alike, since it solves the DC circuit, in which the Miller network's node plays no part.

`signoff sim signoff/startcal.toml loop --corner tt,slow_cold,fast_hot` on the extracted core gave the same margins as the transient fallback had: 76.76 to 92.57 degrees for the op-amp loop and 56.79 to 62.47 for mreg. A copy of the project with tests/faults/ota_miller_node.patch applied gave -71.82 to -64.90 degrees for the op-amp loop at all six cases, so the loop row fails there. A run takes about 30 s against about 180 s with the fallback.
