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

benches/drift.py is a command bench. For each direction it writes one deck from $SIGNOFF_HEADER and $SIGNOFF_NETLIST with benches/frozen.inc and benches/trim_search.inc, runs the DC trim search at one end of -40 to 85 C, and reads the four outputs at 0.6 V at the frozen code, first at the calibration temperature and then at the other end. It prints change_pct, the largest change of any output in either direction in % of VREF / REXT, with each direction's signed and unsigned figure and both codes.

A plain deck cannot do this. `option temp` in a .control block does move the next analysis, but every `reset` restores the temperature of the deck's `.temp` line, and the trim search resets before each trial. The bench therefore writes a `.temp` line after the header, which a reset keeps, and changes the temperature with `option temp` only for the last reading, after the search.

A parameter that only a row's `at` sets is written by signoff as a `.param` line in the header. In a plain deck signoff repeats the corner's parameters at the end of the deck, after the level files, so that value replaces the default in refloop.spice. A command bench gets the value as SIGNOFF_RHSPREAD but includes refloop.spice after the header, so drift.py writes the `.param` line again after the level file. A bench that does not set rhspread takes the default of 1. model/bench.py includes refloop.spice in the same way, so it runs at rhspread 1.

At fast_hot, ngspice warns of a singular matrix at the set resistor's inner nodes during source stepping and then completes the stepping. The bench does not treat that warning as a failure. It fails on ngspice errors, on a missing or garbled value, on a supply sweep that stops short and on readings at the wrong temperatures.

## Results

Every figure was simulated with `signoff sim signoff/startcal.toml drift` on the extracted core (the other blocks are transistor netlists). A change is positive when the output rises from the calibration temperature to the other end.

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

## Run time

The bench takes 232 s of CPU at tt, 160 s at slow_cold and 69 s at fast_hot. The trim search dominates. At tt the search at -40 C takes about 180 s, because each of its seven trials fails source stepping at zero supply and falls back to the search's 30 us transient operating point. The search at 85 C takes about 20 s. The two readings take about 5 s each.
