# Headroom of the PMOS mirror at 1.08 V

The pass device and the PMOS copies into X and MT all end at 0.6 V, so each stack has VDD - 0.6 V = 0.48 V at 1.08 V for its source resistor, unit and cascode. Every figure in this note is from the schematic netlists (hand-written cells, schematic core), with the kit's models at the named corner.

## Symptom

The headroom bench (`signoff sim signoff/startcal.toml headroom --schematic`) on the netlists of the regulated-master first cut found these least margins (V_DS less V_DSAT) in pmirror, at 1.08 V:

| Corner | Units | Pass cascode | NCAS-leg cascode xcbca |
|---|---|---|---|
| tt | 35.9 mV | 58.0 mV | 15.8 mV |
| slow_cold | 20.9 mV | 130.0 mV | 57.9 mV |
| fast_hot | 50.4 mV | -5.8 mV | -32.3 mV |

## Cause

At fast_hot the 12u/1.5u unit at 6.7 uA has a V_DSAT of 0.184 V and the 16u/0.5u cascode 0.146 V, so with the 0.1 V source drop and 50 mV on each device the stack needs 0.53 V. The PCAS leg (four triode unit fingers) also split the room badly: the units' V_DS followed their V_DSAT, which leaves them short when cold and the cascodes short when hot. The NCAS-leg copy ends at NCAS (0.63 to 0.67 V), 30 to 70 mV above X, and at fast_hot there is no room for two saturated devices below it.

Three further failures were met while fixing it.

- Wide single fingers. With L = 0.5 um at tt and 6 uA, the kit's PMOS model gives V_TH 0.364 V at W = 12 um, 0.369 V at 16 um, 0.44 V at 24 um and 0.57 V at 48 um on one finger, while fingers of 12 um (ng = 2 to 4) behave as expected. Every PMOS finger in pmirror and cbias is now 12 um wide at most. The fold's 20 um single fingers lie in the same range.
- Noise. Units of 36u/0.5u at the same 0.1 V drop raised the output noise from 10.48 to 10.88 pA/rtHz at tt and from 14.20 to 14.79 at slow_cold and rspread 1.25 (`.noise` on the loop bench's circuit at the codes that the trim search finds there, 49 and 127, against the noise bench before the change). A unit with a higher gm/ID passes more of its source resistor's noise, (gm R/(1 + gm R))^2 of it.
- Convergence. Units of 36u/0.5u and 30u/0.6u made the whole IP's operating point from scratch (source stepping) fail at fast_hot in the headroom bench's frozen-code steps, and a resistor-only PCAS leg let PCAS float to about 45% of VDD at low supply. In one trial of the trim search at slow_cold the supply sweep fell back to the transient operating point four times, and the trial took 205 s instead of 35 s.

## Fix

| Part | Before | Now |
|---|---|---|
| Unit | 12u/1.5u, one finger | 24u/0.75u in two fingers, 18 um2 as before: V_DSAT 0.123, 0.098 and 0.145 V at tt, slow_cold and fast_hot |
| Cascode | 16u/0.5u | 60u/0.5u in five fingers: V_DSAT 0.111, 0.087 and 0.132 V |
| Source resistor | rppd 16.6 kohm | rppd 0.5 by 6 um and rhigh 2 by 23.5 um: 0.120 V at tt, 0.151 V at slow_cold, 0.093 V at fast_hot |
| NCAS-leg copy | unit and cascode | unit alone |
| PCAS leg | unit resistor, four triode unit fingers, cascode diode | switch gated by PCAS, unit resistor, rppd 0.5 by 37.5 um, rhigh 2 by 13 um, cascode diode |
| NCAS leg resistor | 70 um | 69 um |
| Op-amp Miller network | 8.4 pF, 8.3 kohm | 11.1 pF, 8.8 kohm |

The rhigh segment gives the source resistor a falling drop with temperature that offsets the rising V_DSAT, so the stack fits at fast_hot and keeps the larger drop, and with it the lower noise, where V_DSAT is small. The rhigh is 2 um wide because at 0.5 um its flicker noise at 100 kHz was 0.56 pA/rtHz at 5.5 uA against 0.98 pA/rtHz of thermal noise.

The units' V_DS is the drop of the PCAS leg's fixed part, held near 0.19 V at every corner. The leg's current comes from the nb sinks, which run 10% high at fast_hot and 4% low at slow_cold (their drain at PCAS sees up to 0.22 V more than the nb diode, in weak inversion), and the fixed part's rhigh segment takes that out. The switch at the top of the leg opens it at low supply, which holds PCAS low during a power-up and removed the fallbacks above. It drops 2 to 4 mV when on.

The NCAS-leg copy without a cascode carries about 1% more current, and the NCAS leg resistor was shortened by 1 um to keep NCAS in place:

| NCAS | tt | slow_cold | fast_hot |
|---|---|---|---|
| before, 1.08 V | 0.6430 V | 0.6731 V | 0.6277 V |
| now, 1.08 V | 0.6431 V | 0.6722 V | 0.6291 V |
| before, 1.32 V | 0.6431 V | 0.6732 V | 0.6279 V |
| now, 1.32 V | 0.6448 V | 0.6738 V | 0.6311 V |

The higher gm/ID raises the loop gain through the pass device. With the former Miller network the loop bench's worst phase margin fell from 71.0 to 63.3 degrees (fast_hot, rspread 1.25), so the Miller capacitor was enlarged.

## Results

The headroom figures come from a copy of the headroom bench's deck with xcbca taken out of its device list, since that device no longer exists. The bench itself must drop the name. The least pmirror margins at 1.08 V, in the search state (after DONE they differ by less than 0.3 mV):

| Device | tt | slow_cold | fast_hot |
|---|---|---|---|
| pass unit xpassa | 64.3 mV | 68.8 mV | 53.4 mV |
| pass cascode xpassca | 59.8 mV | 73.6 mV | 55.1 mV |
| master copy unit xmasa | 64.4 mV | 68.9 mV | 53.8 mV |
| master copy cascode xmasca | 68.0 mV | 76.4 mV | 101.0 mV |
| DAC copy unit xdaca | 65.2 mV | 69.8 mV | 54.3 mV |
| DAC copy cascode xdacca | 180.6 mV | 191.1 mV | 171.9 mV |
| op-amp copy unit xotaa | 66.1 mV | 70.4 mV | 55.3 mV |
| op-amp copy cascode xotaca | 352.7 mV | 298.6 mV | 409.8 mV |
| NCAS-leg copy xcba | 192.1 mV | 157.3 mV | 211.2 mV |

At 1.32 V the units keep the same V_DS and the cascodes gain the extra 0.24 V. The least margin over the whole bench is set outside pmirror (fold xinda 41.0 mV at tt, fold xoutda 34.7 mV at slow_cold, fold xhalfc 27.1 mV at fast_hot). The deck fell back to the transient operating point once at slow_cold and never at tt or fast_hot, against nine times at slow_cold before.

| Bench | Corner, at | Before | Now | Limit |
|---|---|---|---|---|
| noise | tt | 10.478 pA/rtHz | 10.431 | 15 |
| noise | tt, rspread 1.25 | 13.954 | 13.935 | 15 |
| noise | slow_cold | 11.257 | 10.826 | 15 |
| noise | slow_cold, rspread 1.25 | 14.201 | 13.705 | 15 |
| loop, worst of rspread 0.8 and 1.25 | tt | 79.0 deg | 86.7 | 55 |
| loop | slow_cold | 72.6 | 85.7 | 55 |
| loop | fast_hot | 71.0 | 77.7 | 55 |

The loop's margin at the four crossings went from 68.2 to 71.4 degrees at worst (ss_passives_bcs), from copies of the loop deck with the crossing corners' model sections.

The start-up benches now time X, NCAS, NG, MT, IOUT1, and PG and PCAS by their drop below VDD. The before column is the same decks run on the former cells.

| Bench | Corner | Before | Now | Limit |
|---|---|---|---|---|
| bias_start, EN step | tt | 0.94 us | 1.16 | 10 |
| bias_start, EN step | slow_cold | 1.92 | 2.41 | 10 |
| bias_start, EN step | fast_hot | 0.76 | 0.78 | 10 |
| bias_start, 1 us ramp | worst, slow_cold | 1.06 | 1.46 | 10 |
| bias_start, 1 ms ramp | every corner | 0 | 0 | 10 |
| dead_start | tt | 1.70 | 1.99 | 10 |
| dead_start | slow_cold | 3.00 | 3.80 | 10 |
| dead_start | fast_hot | 2.14 | 2.32 | 10 |

PCAS settles last in most cases, because its leg is fed by the op-amp's bias line, which comes up with the loop.

rspread scales only the set resistor in the benches, while the source resistors stay at their drawn value, so at rspread 0.8 the source drop is 25% larger and at 1.25 smaller than on a real die, whose resistors share one sheet. The headroom row is judged at rspread 1, and the drops above are the die's at every sheet.
