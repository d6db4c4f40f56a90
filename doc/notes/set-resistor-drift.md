# Set resistor temperature coefficient

## Design

The trim code is found once at power-up and then held, so every temperature coefficient left in I_R after the calibration shows in the outputs. The set resistor in cells/refloop.spice is therefore an rppd body in series with a short rhigh segment, whose negative coefficient cancels the rppd's positive one at the typical sheets.

| Device | Size | Sheet (typ) | tc1 | Resistance at 27 C |
|---|---|---|---|---|
| xrset, rppd | 2 by 55.15 um | 260 ohm/sq | +170 ppm/K | 7,162 ohm |
| xrsettc, rhigh | 3 by 0.95 um | 1,360 ohm/sq | -2,300 ppm/K | 496 ohm |
| total | | | | 7,658 ohm (the rppd alone of 2 by 59 um was 7,659 ohm) |

`rspread` scales the length of both devices. `rhspread` scales the rhigh length alone, so a bench can reach the rhigh sheet away from the rppd sheet. It is 1 in the product, and refloop.spice sets that default at top level.

The sizes come from a DC scan of the two resistors alone at -40, 27 and 85 C under the kit's res_typ, res_bcs and res_wcs sections (a scratch deck, not kept). The rhigh length was chosen so that the resistance at -40 C equals that at 85 C, and the rppd length so that the total at 27 C stays at its former value, which keeps the trim code at tt near mid-range.

| Section | Resistance at 27 C | Change from -40 to 85 C |
|---|---|---|
| res_typ | 7,657.6 ohm | +0.005% |
| res_bcs | 6,834.3 ohm | +0.26% |
| res_wcs | 8,480.9 ohm | -0.20% |

## rhigh in ngspice

The kit's rhigh is an r3_cmc device loaded through OSDI. Its coefficient is kept in ngspice: a 3 by 0.935 um segment reads 569.1, 489.1 and 427.3 ohm at -40, 27 and 85 C, which is -2,320 ppm/K. It also makes thermal noise in .noise: driven by a current source, the same segment gives 2.847 nV/rtHz at 27 C, which equals sqrt(4kTR) for 489.1 ohm. The segment therefore adds its own share of the set resistor's noise, about 6.5% of the set resistor's noise power.

## Drift with rppd alone

With the set resistor of rppd alone (2 by 59 um), the drift bench at tt found code 48 at -40 C and code 53 at 85 C. Code 48 held at 85 C gave 98.10 uA and code 53 held at -40 C gave 102.13 uA. Counted from the output at the calibration temperature, the change was -1.88% (calibrated cold, read hot) and +1.94% (calibrated hot, read cold). The rppd's own +170 ppm/K over 125 K accounts for 2.0% of it.

## Drift bench

benches/drift.py is a command bench. It writes one deck from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, the level files and `benches/drift_search.sp`, which includes `benches/frozen.inc`. The deck runs the DC trim search at -40, 27 and 85 C, then freezes each code that it found (replica and fold off, as after DONE) and reads the four outputs at 0.6 V at all three temperatures. drift.py prints change_pct, the largest change of any output from a calibration temperature to either of the other two, in % of VREF / REXT, beside the six signed changes and the three codes.

Every `reset` restores the temperature of the deck's own `.temp` line and reloads the circuit, so the deck never resets. It sets the code lines with `alter` on the sources of frozen.inc (vc0 to vc6, vdone, vrepl) and the temperature of an operating point with `option temp`. A trial whose code agrees at several temperatures is one DC sweep of the temperature from 85 to -40 C in 1 C steps, read at the points that it needs. Only the first point of a sweep is solved from scratch, and that point costs about as much as the whole sweep. A temperature whose code has parted from the others takes an operating point of its own. A resistor of 1000 ppm/K on a 1 mA source senses the temperature of every reading, and the bench fails when a trial or a reading lies more than 0.01 C from where it belongs. It also fails on ngspice errors, on a missing or garbled value, on a code that does not follow from its own trials' margins, on a sweep that stops short and on a supply off its value.

A parameter that only a row's `at` sets is written by signoff as a `.param` line in the header. In a plain deck signoff repeats the corner's parameters at the end of the deck, after the level files, so that value replaces the default in refloop.spice. A command bench gets the value as SIGNOFF_RHSPREAD but includes refloop.spice after the header, so drift.py writes the `.param` line again after the level file. A bench that does not set rhspread takes the default of 1. model/bench.py includes refloop.spice in the same way, so it runs at rhspread 1.

At fast_hot, ngspice warns of a singular matrix at the set resistor's inner nodes during source stepping and then completes the stepping. The bench does not treat that warning as a failure.

## Results

The figures of this section and the two after it are from the first drift bench, which calibrated at one end of the range and read at the other. Every figure was simulated with `signoff sim signoff/startcal.toml drift` on the extracted core (the other blocks are transistor netlists). A change is positive when the output rises from the calibration temperature to the other end.

| Corner | rppd sheet | rhigh sheet | rhspread | Code at -40 C | Code at 85 C | Calibrated cold, read hot | Calibrated hot, read cold | change_pct | Limit |
|---|---|---|---|---|---|---|---|---|---|
| tt, rppd alone | typ | | | 48 | 53 | -1.880% | +1.936% | 1.936 | |
| tt | typ | typ | not set | 51 | 50 | +0.101% | -0.104% | 0.104 | 0.5 |
| slow_cold | wcs | wcs | not set | 76 | 76 | +0.129% | -0.129% | 0.129 | 0.5 |
| fast_hot | bcs | bcs | 1 | 25 | 25 | +0.188% | -0.188% | 0.188 | 0.5 |
| tt | typ | 1,020 ohm/sq | 0.75 | 47 | 47 | -0.305% | +0.305% | 0.305 | 0.7 |
| tt | typ | 1,700 ohm/sq | 1.25 | 55 | 53 | +0.499% | -0.500% | 0.500 | 0.7 |
| slow_cold | wcs | 1,020 ohm/sq | 0.6 | 69 | 70 | -0.643% | +0.647% | 0.647 | 0.7 |
| fast_hot | bcs | 1,700 ohm/sq | 1.6667 | 33 | 31 | +1.034% | -1.039% | 1.039 | 0.7, missed |

With the trim bench at tt, the range beyond the target is 3.49 LSB at rspread 0.8 and 18.73 LSB at rspread 1.25 (3.20 and 18.25 with rppd alone).
The loop bench at tt gives a phase margin of 88.7 deg at rspread 0.8 and 78.0 deg at rspread 1.25. The cal bench at tt finds code 50 with an error of 0.057% and a supply current of 270.2 uA.

## Opposite sheets at fast_hot

The row drift_rhigh_high_hot (rppd at bcs, rhigh at its wcs sheet, at most 0.7%) is missed with 1.039%. Two causes add up there. The rhigh segment outweighs the rppd's coefficient by about 0.6% over the range, and the rest of the circuit drifts by itself at fast_hot. With the set resistor replaced by a plain 7,049 ohm resistor of no coefficient (a scratch copy of the bench's deck, not kept), calibrating cold and reading hot at fast_hot moved the outputs by +0.39%, in the same direction. At tt the same share is about +0.1%.

Three sizings were simulated, each at the two opposite-sheet cases. A shorter rhigh segment shifts every case the same way, so it trades one row against the other.

| Sizing | Resistance drift at res_typ | fast_hot, rhspread 1.6667 | slow_cold, rhspread 0.6 |
|---|---|---|---|
| rppd 2 by 55.15 um, rhigh 3 by 0.95 um (kept) | +0.005% | 1.039 | 0.647 |
| rppd 2 by 55.5 um, rhigh 3 by 0.85 um | +0.19% | 0.796 | 0.783 |
| rppd 2 by 55.7 um, rhigh 3 by 0.80 um | +0.29% | 0.671 | not run (about 0.9 from the slope of the first two) |

The two cases together span 1.6%, more than the 1.4% that two limits of 0.7% allow, so no length of the segment meets both. The typical-sheet sizing is kept, and the row is listed in signoff/pending with its figure. Meeting it needs the circuit's own drift at fast_hot to fall, or a segment whose sheet tracks rppd's more closely.

In the clean-clone run of commit 384a6aa, after NCAS was lowered by 20 mV (doc/notes/cascode-headroom.md) and the trim search took 20 mV supply steps, the drift bench gave 0.045% at tt, 0.110% at slow_cold and 0.053% at fast_hot, 0.371% and 0.448% at tt with rhspread 0.75 and 1.25, 0.666% at slow_cold with rhspread 0.6 and 0.916% at fast_hot with rhspread 1.6667, so the last row stays missed.

## With the regulated master

The circuit's own drift was measured with the set resistor replaced by a plain resistor of no coefficient, at the composite's value at 27 C for the corner's sheets (7,657.6 ohm at tt, 8,480.9 at slow_cold, 6,834.3 at fast_hot), on scratch copies of the drift bench's decks (schematic netlists, not kept). The figure is the signed change from calibrating at -40 C to reading at 85 C.

| Corner | Diode-connected master, commit ace9f1e | Regulated master |
|---|---|---|
| tt | +0.052% (code 50) | -0.076% (codes 49 and 50) |
| slow_cold | -0.089% (code 76) | +0.032% (codes 76 and 75) |
| fast_hot | +0.39% (7,049 ohm, the run above; the two runs at 6,834.3 ohm failed their operating point) | -0.030% (codes 24 and 25) |

With the master's drain held at VREF, the circuit's own drift at fast_hot fell from +0.39% to -0.03%, and the rhigh segment was left as it was. `signoff sim` of the drift bench on the schematic then gave every row met:

| Row | Corner | rhspread | Change |
|---|---|---|---|
| drift | tt | 1 | 0.083% |
| drift | slow_cold | 1 | 0.229% |
| drift | fast_hot | 1 | 0.291% |
| drift_rhigh_spread | tt | 0.75 | 0.500% |
| drift_rhigh_spread | tt | 1.25 | 0.320% |
| drift_rhigh_low_cold | slow_cold | 0.6 | 0.538% |
| drift_rhigh_high_hot | fast_hot | 1.6667 | 0.589% |

## Calibration at room temperature

The first bench calibrated only at the ends of the range. Calibrated at 27 C at tt and read at -40 and 85 C, the outputs moved by -0.12% and -0.23%, twice the end-to-end figure of 0.10%, because the composite resistor's second-order coefficient puts its value at room temperature away from both ends. The first-order cancellation at the typical sheets makes the ends equal, so an end-to-end reading sees little of the bow. The bench now calibrates at each of the three temperatures and judges the worst of the six changes, which every drift row reads as change_pct.

`signoff sim signoff/startcal.toml drift --samples 0`, each row at its own corner and at-values, extracted core:

| Row | Corner | rhspread | Codes at -40, 27, 85 C | Worst change | Direction | End to end | Limit |
|---|---|---|---|---|---|---|---|
| drift | tt | 1 | 50, 50, 50 | 0.225% | 27 to 85 C, -0.225% | 0.104% | 0.5 |
| drift | slow_cold | 1 | 77, 76, 76 | 0.294% | -40 to 27 C, +0.294% | 0.208% | 0.5 |
| drift | fast_hot | 1 | 25, 25, 26 | 0.320% | 85 to -40 C, +0.320% | 0.320% | 0.5 |
| drift_rhigh_spread | tt | 0.75 | 46, 47, 48 | 0.524% | 85 to -40 C, +0.524% | 0.524% | 0.7 |
| drift_rhigh_spread | tt | 1.25 | 54, 53, 53 | 0.345% | -40 to 27 C, +0.345% | 0.298% | 0.7 |
| drift_rhigh_low_cold | slow_cold | 0.6 | 69, 69, 70 | 0.558% | 85 to -40 C, +0.558% | 0.558% | 0.7 |
| drift_rhigh_high_hot | fast_hot | 1.6667 | 32, 31, 31 | 0.565% | 85 to -40 C, -0.565% | 0.565% | 0.7 |

Every row is met. Where the codes differ between temperatures, the change from the code's own calibration temperature is counted, so an end-to-end figure and its reverse need not be equal.

## Run time

Each trial of the search is a fresh operating point, and nearly all of the bench's time goes into solving those from scratch. A point that continues from the one before costs about a thousandth of one. The first bench reached each trial by a DC sweep of the supply from zero, reloaded the circuit before each trial, and ran one deck for each direction. It took 493 s of CPU for its five runs at tt with its own rows (about 99 s a run) on a machine shared with other simulations.

The deck now parses the circuit once, sets the code lines by `alter` instead of a reload, and shares one temperature sweep between the temperatures whose codes still agree, which at tt is every trial. The seven runs at their rows' corners took 37 to 73 s each, 362 s together, two at a time on a shared machine; the longest was tt with rhspread 1.25, where one trial fell back to the 10 us power-up transient.

An operating point from scratch for each trial and temperature gave the same codes but needed 20 to 25 of them, against 8 to 12. Trials reached by the supply sweep, as in trim_search.inc, gave the same codes and margins within 5 uV at all seven cases. Nodesets of every node from one operating point did not help: Newton converged from them only at the code they were taken at, and at every other code fell back to source stepping. KLU gave fewer iterations a point but more fallbacks, and at tt a trial taken through the transient fallback found code 56 at -40 C where every other method finds 50, so the deck keeps the default solver.
