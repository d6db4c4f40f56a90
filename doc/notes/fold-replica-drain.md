# Replica drain voltage

## Symptom

The replica sinks its current from the fold's input node, and the outputs sit at 0.6 V. With the fold's input taken from its diode gate, the replica drain followed the supply and the replica read high at the fast corner, most of the 0.55% calibrated error that the cal bench gave at fast_hot.

A first fix put a 750 ohm rppd between the diode gate and the input node, which moved the drain 75 mV down. It left the drain at 0.49 V (slow_cold), 0.69 V (tt) and 0.90 V (fast_hot). An operating-point version of the replica bench, run on that fold at code 50, gave these differences between the replica and an output:

| Corner | Supply (V) | Replica drain (V) | Replica against output |
|---|---|---|---|
| tt | 1.03 | 0.517 | -0.092% |
| tt | 1.08 | 0.567 | -0.035% |
| tt | 1.20 | 0.686 | +0.090% |
| tt | 1.32 | 0.806 | +0.200% |
| fast_hot | 1.03 | 0.592 | -0.005% |
| fast_hot | 1.08 | 0.642 | +0.045% |
| fast_hot | 1.32 | 0.881 | +0.253% |

At slow_cold the difference ran from -0.18% to +0.14% over 1.03 to 1.32 V. The difference grows by about 1% per volt of drain, so a code found at one supply is not the code found at another.

## Cause

The replica drain is VDD less the fold's V_SG. The fold runs at gm/ID 15 or more so that slow_cold keeps its headroom, and at slow_cold and 1.08 V its diode node is only 0.57 V. No level shift that is fixed can bring that node to 0.6 V at slow_cold and the low supply and also at fast_hot and 1.32 V, because the shift needed changes sign between the two.

## Fix

The mirror gate is no longer the input node. The input side is now a PMOS unit row and its cascode on dcas, like the output side, and a small amplifier drives the mirror gate so that the cascode's drain (the fold input) equals VREF. The amplifier is an NMOS pair with a PMOS mirror load, its tail fed from four DAC units on dg through a switch, and a 1.5 pF cap_cmim from the mirror gate to the input node splits the two poles. Its inputs are MOS gates, so no current is drawn from VREF. It senses the replica drain at the core (port `sense`), and VREF reaches the fold on its own port. When REPL_EN falls the tail switch opens, the tail gate is pulled to VSS and the mirror gate to VDD, so nothing in the fold draws current after DONE. The amplifier adds 5 uA during calibration at tt.

With the input node held at VREF the two cascodes see the same drain voltage once REXT sits at VREF. The unit devices, their area (600 um2 a side) and V_SG are unchanged, so the ratio sigma stays at 0.2%.

## Results

From `signoff sim signoff/startcal.toml replica` (schematic, code 50, supply at the corner's own value, 1.08 V, 1.32 V and 1.02 V), the worst difference over the four outputs and all four supplies:

| Corner | diff_pct | Replica drain (V) | PGOOD falls at (V) |
|---|---|---|---|
| tt | 0.0014 | 0.5997 to 0.5998 | 1.037 |
| slow_cold | 0.0008 | 0.5994 to 0.5996 | 1.040 |
| fast_hot | 0.0032 | 0.5999 to 0.6000 | 1.028 |

The lowest level, 1.02 V, lies below the supply at which PGOOD falls at every corner, so it bounds the lowest supply that a calibration can see. The fold's headroom at slow_cold is the tightest:

| Supply at slow_cold | V_SG | Unit V_SD | Cascode V_SD | Amplifier tail V_DS |
|---|---|---|---|---|
| 1.08 V | 0.508 V | 0.160 V | 0.320 V | 0.265 V |
| 1.02 V | 0.508 V | 0.159 V | 0.261 V | 0.263 V |

The fold's transfer (REXT current over replica current) moves by at most 0.011% (slow_cold) and 0.032% (fast_hot) from its value at the corner's own supply, so the stack stays saturated down to 1.02 V.

The whole calibration, from `signoff sim signoff/startcal.toml cal` (schematic):

| Corner | err_pct before | err_pct after | Code after |
|---|---|---|---|
| tt | 0.083 | 0.080 | 50 |
| slow_cold | 0.216 | 0.174 | 71 |
| fast_hot | 0.552 | 0.086 | 28 |

The supply current after calibration stays at 270.1 uA at tt, because the amplifier is off with the rest of the fold. The cal_ramp bench at fast_hot with a 1 us supply ramp found code 28 and 0.086%, the same as the step.

The phase margin of the new loop, from `signoff sim signoff/startcal.toml fold_loop` (Tian's method at the sense gate, schematic), is 70.2 degrees at tt, 72.4 degrees at slow_cold and 67.7 degrees at fast_hot, with unity gain at 4.8 to 5.4 MHz. Run again at 1.02 V and 1.32 V at the three corners, it stayed between 67.7 and 72.3 degrees. With a 1 pF capacitor and a load mirror of 2u/2u devices the margin was 59.7 degrees at fast_hot and the input node sat 3 to 8 mV above VREF. The capacitor was raised to 1.5 pF and the load widened to the current density of a fold unit (6u/1.5u), which brought the offset under 1 mV.

## Benches

With `method=gear reltol=1e-4`, the operating point of the reference loop with dac7, core, filter and fold fails at slow_cold by Newton, gmin stepping and source stepping, even from a nodeset of every top-level net, and ngspice then falls back to a 10 us transient operating point. The replica bench therefore runs one transient from the enable-low state through the four supply levels and checks that the replica current moves by less than 0.002% over the 4 us before each reading. The fold_loop bench goes straight to source stepping with the default tolerances (`gminsteps=0`, as the loop bench does, doc/notes/refloop-bench-convergence.md), which completed at the three corners and at 1.02 V and 1.32 V, and it checks X and the sense node against VREF before the ac runs.

The cal bench's `v_replica` is the minimum of the replica drain over 20 to 27 us. With the regulated input it reports the dip at the first code step (0.53 V at fast_hot) and not the settled drain, which was within 1 mV of 0.6 V at every comparator decision in a copy of the cal deck at fast_hot that saved the drain.
