# sabbias-startcal datasheet

sabbias-startcal sinks four 100 uA bias currents for the LNA and LO buffers of a 2.4 GHz receiver on IHP SG13G2. At power-up it trims its master current against one precision 6 kohm resistor off chip and then holds the trim code. Every current ratio is a count of one identical sg13_lv finger, and the master, replica and outputs sit behind cascodes at equal drain voltage.

## Operation

The op-amp forces VREF across the set resistor, which sets I_R = VREF / R_set, about 78 uA. The set resistor is rppd (2 by 55.15 um) in series with a short rhigh segment (3 by 0.95 um, 6.5% of the total at tt), whose -2300 ppm/K cancels the rppd's +170 ppm/K at the typical sheets, so the code found at power-up holds the outputs while the die warms or cools. A cascoded PMOS mirror copies I_R into MT, the drain of the master's cascode, and 2/13 of I_R into the DAC. The DAC's NMOS turnaround doubles its input into a reference diode of 56 PMOS unit fingers, so a unit carries I_R / 182, and each selected unit adds its current into MT through a PMOS steering switch. The regulation amplifier mreg holds MT at VREF by driving the master's gate line NG, so the master carries I_R (1 + code / 182) at the outputs' drain voltage, and every transistor in the signal path stays saturated down to 1.08 V. A 3.3 pF capacitor from MT to NG, with 8 kohm in series, lets the master follow a DAC step as a diode would while mreg restores MT through a second output of its input pair, and mreg's tail current rises while a step holds MT away from VREF. The four outputs copy NG through a gate filter of rppd and cap_cmim, and a fifth unit output, the replica, copies it without the filter.

During calibration the replica current is folded by a cascoded PMOS mirror into REXT, less half an LSB from two DAC units in series. The fold's input, which is the replica's drain, is held at VREF by a small switched amplifier that drives the mirror gate, so the replica works at the outputs' 0.6 V. The amplifier's tail comes from four DAC units and adds about 5 uA to the supply current during calibration; VREF meets only a MOS gate. A StrongARM latch compares REXT with VREF on every falling clock edge, and the SAR keeps the bit under test while REXT is below VREF. After the seventh decision the code is held, DONE rises, and the replica, fold, amplifier, comparator clock and unselected DAC units are switched off on the same edge. The calibration removes the spread of the set resistor and of every mirror ratio. The calibrated output is VREF / R_ext, so any error of VREF or of the external resistor reaches the outputs in full.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate and analog ground |
| EN | input | high enables the IP; a calibration starts once EN and PGOOD are both high |
| CLK | input | 1 MHz; may stop once DONE is high |
| VREF | input | 0.6 V, gates only |
| REXT | analog | external 6 kohm to ground, with its pin capacitance |
| IOUT1 to IOUT4 | output | 100 uA sinks, 0.4 to 0.9 V |
| DONE | output | calibration finished, from a buffer of its own |
| CODE[6:0] | output | trim code, for observation, from buffers of their own |

## Board requirements

The calibrated output is VREF / R_ext times the fixed ratio of one output to the replica, so the reference and the external resistor set the absolute current. Their errors reach the outputs 1:1 and do not cancel: 1% of VREF, or of R_ext, is 1% of output current, at the search and at every moment after it, since the code is frozen at DONE and the outputs then follow I_R = VREF / R_set.

| Item | Requirement | Basis |
|---|---|---|
| R_ext | 6 kohm to VSS, as close to the REXT pin as the package allows | the IP's own error below is with an exact 6 kohm |
| REXT pin capacitance | up to 5 pF, board and pad together | every bench runs with 5 pF (cpin) |
| VREF | 0.6 V, DC, from a source of at most 1 kohm with 10 pF at the pin | every bench feeds VREF through 1 kohm and 10 pF; the pin meets MOS gates and the comparator's input network only, so it draws no DC current |
| VREF noise at 100 kHz | at most 45 nV/rtHz | the output takes 0.165 pA/rtHz per nV/rtHz (noise bench, vref_pa_per_nv, 0.156 to 0.165 over the three corners and both resistor spreads), added in quadrature to the IP's own worst 12.82 pA/rtHz, against the 15 pA/rtHz limit |
| accuracy of VREF and R_ext | initial error plus drift over -40 to 85 C, of the two together, at most 1.5% | the IP's own error at 3 sigma over temperature is at most 1.41% (model, the clean-clone CI run of commit 6c50a71), against the 3% limit |
| CLK | 1 MHz, may stop once DONE is high | every bench; a host that stops CLK restarts it when DONE falls |

A temperature coefficient counts over the whole range, because the part may be calibrated at any temperature and read at any other: 25 ppm/K is 0.31% over 125 K. For example, a reference of 0.5% initial accuracy and 25 ppm/K with a 0.1% resistor of 25 ppm/K takes 1.22% of the 1.5%.

## Sequence

EN low is the only reset of the logic. The internal power-on reset reaches the logic as EN low. PGOOD rises once VDD is above its rising trip and I_R flows, and falls at its falling trip, 11 to 19 mV lower. A deglitch of about 0.3 us keeps shorter supply glitches from moving PGOOD. PGOOD passes through a two-stage synchroniser and acts only on the clock: until DONE, PGOOD low returns the sequencer to idle with the fallback code, and the search starts again from settling once PGOOD is back. The trips below are from the pgood bench (slow supply ramps, extracted core) of the run named under Electrical characteristics.

| Level (V) | tt | slow_cold | fast_hot | slow_cold, 20 mismatch samples |
|---|---|---|---|---|
| PGOOD rising trip | 1.053 | 1.058 | 1.043 | 1.055 to 1.059 |
| PGOOD falling trip | 1.037 | 1.039 | 1.032 | |
| power-on reset releases | 0.731 | 0.870 | 0.613 | |
| power-on reset asserts | 0.629 | 0.723 | 0.534 | |

| Event | Clock after EN and PGOOD | Time (us) |
|---|---|---|
| PGOOD synchronised | 2 | 2 |
| replica and fold on | 3 | 3 |
| comparator clocked | 17 | 17 |
| bit 6 set | 19 | 19 |
| seven decisions | 20 to 26 | 26 |
| comparator off | 26 | 26 |
| guard, PGOOD checked | 27 to 29 | 29 |
| DONE, replica and fold off | 29 | 29 |

DONE rises only if the synchronised PGOOD stayed high from the start of the search through the three guard clocks. A supply dip late in the search, seen by the logic a deglitch and two clocks after the supply fell, therefore restarts the search instead of leaving bits decided at a low supply under DONE. In the cal bench, EN rises at 2 us and DONE at 30.5 us at every corner.

CLK may stop once DONE is high. A PGOOD fall after DONE changes nothing: the code and DONE are held through a supply dip, and the outputs return with the supply. Only EN low or the internal power-on reset clears DONE and loads the fallback code, 50 (`FALLBACK_CODE` in `rtl/sar.sv`), which gives about 100 uA at the typical sheet and 27 C. The power-on reset asserts when the supply falls to 0.53 to 0.72 V, where the flip-flops may lose their state. A host that stops CLK must restart it when DONE falls, and a new calibration then runs.

The logic's own testbench (`tests/logic/`) checks these clock numbers exactly for all 128 target codes, with EN and PGOOD falling during the search and after DONE and a new calibration following each time, and sweeps a PGOOD fall in 50 ns steps across the search's last four clock periods and the guard (280 runs, none ends with DONE high on a disturbed code).

## Electrical characteristics

From `.ci/run` on a clean clone of commit 09a9d9b, 2026-12-27, with an empty HOME (1,889 s on 8 cores): `signoff run signoff/core.toml` and `signoff run signoff/startcal.toml` at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives), with fixed-seed mismatch samples where a row asks for them. Both ended in SIGNOFF PASS. The column From says where a figure comes from: the core netlist extracted from the drawn GDS in the same run, with the other blocks as hand-written transistor netlists and the logic verilated inside ngspice (extracted core); the transistor netlists alone, for the comparator benches, which hold no core (schematic); the drawn geometry (the ground drop); the Python model, whose inputs are simulated at the same corner on the extracted core (model); the SAR's RTL in its own testbench (RTL); or the logic placed and routed by the stock OpenROAD flow (routed logic). Where gives the corner of the worst figure, and Least and Greatest span the figures over the corners and cases that the row runs. Rows marked stretch gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Each output of the extracted core changes by at most 2% over 0.4 to 0.9 V | at most 2 | 0.529477 | % | slow_cold | 0.529477 | 0.529477 | met | extracted core |
| Ground drop seen by an output after DONE against the replica during the search, from the drawn source network | at most 0.2 | 0.006517 | mV | tt | 0.006517 | 0.006517 | met | drawn geometry |
| Calibrated output error, typical corner | at most 3 | 0.0582 | % | tt | 0.0582 | 0.0582 | met | extracted core |
| Each output at 0.6 V within 3% of 100 uA after trim | at most 3 | 0.2469 | % | fast_hot | 0.0582 | 0.2469 | met | extracted core |
| Calibrated output error over a fixed-seed mismatch run | at most 3 | 0.56094 | % | tt sample 4 | 0.14936 | 0.56094 | met | extracted core |
| Calibrated output error, stretch | at most 1.5 | 0.2469 | % | fast_hot | 0.0582 | 0.2469 | met (stretch) | extracted core |
| Outputs within 1% of final 50 us after enable, calibration included | at most 1 | 0.00329808 | % | tt | 0 | 0.0032981 | met | extracted core |
| Supply current after calibration, outputs excluded | at most 350 | 289.769 | uA | tt | 289.769 | 289.769 | met | extracted core |
| Output current noise at 100 kHz, code frozen | at most 15 | 10.4025 | pA/rtHz | fast_hot | 10.12 | 10.402 | met | extracted core |
| Output current noise at 100 kHz, stretch | at most 8 | 10.4025 | pA/rtHz | fast_hot | 10.12 | 10.402 | missed (stretch) | extracted core |
| Output change over 0.4 to 0.9 V | at most 2 | 0.525985 | % | slow_cold | 0.525985 | 0.525985 | met | extracted core |
| Output change from 1.08 to 1.32 V, code frozen | at most 1 | 0.802652 | % | slow_cold | 0.24151 | 0.80265 | met | extracted core |
| Op-amp loop phase margin at both ends of the rppd spread | at least 55 | 76.7577 | deg | fast_hot rspread=1.25 | 76.758 | 92.566 | met | extracted core |
| Reference loop leaves its zero-current state and settles to 1%: EN step at full supply (tramp 0), supply ramps of 1 us and 1 ms with EN high | at most 10 | 2.122151 | us | slow_cold tramp=0 | 0 | 2.1222 | met | extracted core |
| Largest output step between adjacent codes | at most 0.6 | 0.562116 | % | fast_hot | 0.54782 | 0.56212 | met | extracted core |
| Trim range beyond the target at both ends of the resistor spread | at least 2 | 4.53175 | LSB | tt rspread=0.8 | 4.5317 | 21.186 | met | extracted core |
| StrongARM input offset, standard deviation | at most 2 | 1.145542 | mV | tt, sigma of 30 samples | 1.145542 | 1.145542 | met | schematic |
| Output shift from gate leakage through the filter, hot | at most 0.2 | 0.00025076 | % | fast_hot temp=85 | 2.562e-05 | 0.00025076 | met | extracted core |
| Model against transistors on calibrated current | at most 1 | 0.0707681 | % | fast_hot | 0.0035716 | 0.070768 | met | model |
| Calibration yield over resistor spread and mismatch, from the model | at least 99.7 | 100 | % | tt | 100 | 100 | met (stretch) | model |
| SAR codes found exactly by the self-checking bench, of 128 | at least 128 | 128 | codes | tt | 128 | 128 | met | RTL |
| Outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met | RTL |
| Worst setup slack, slow and fast | at least 0 | 98.9169 | ns | tt | 98.9169 | 98.9169 | met | routed logic |
| Worst hold slack, slow and fast | at least 0 | 0.1349 | ns | tt | 0.1349 | 0.1349 | met | routed logic |
| Routing and antenna violations | at most 0 | 0 | violations | tt | 0 | 0 | met | routed logic |
| DONE low from a 2 us dip to 1.0 V over the search's last decisions until 1.5 us after DONE would have risen, so the disturbed search was abandoned | at most 0 | 0 | flag | slow_cold dip=1.0 | 0 | 0 | met | extracted core |
| Code at the end of that run against the fallback code held before EN: no disturbed code is left on the DAC | at least 0, at most 0 | 0 | codes | slow_cold dip=1.0 | 0 | 0 | met | extracted core |
| PGOOD fell during the dip in the search, so the guard was exercised | at least 1 | 1 | flag | slow_cold dip=1.0 | 1 | 1 | met | extracted core |
| Output error once the supply is back from a 2 us dip to 1.0 V with CLK stopped after DONE | at most 3 | 0.2469 | % | fast_hot dip=0 | 0.2469 | 0.2469 | met | extracted core |
| DONE high throughout the 1.0 V dip and once the supply is back | at least 1 | 1 | flag | fast_hot dip=0 | 1 | 1 | met | extracted core |
| PGOOD fell during the 1.0 V dip, so the hold was exercised | at least 1 | 1 | flag | fast_hot dip=0 | 1 | 1 | met | extracted core |
| DONE low after a 2 us dip to 0 V, before CLK runs again | at most 0 | 0 | flag | fast_hot dip=0 | 0 | 0 | met | extracted core |
| Code after the dip to 0 V against the fallback code held before EN | at least 0, at most 0 | 0 | codes | fast_hot dip=0 | 0 | 0 | met | extracted core |
| Output error 50 us after CLK restarts following the dip to 0 V | at most 3 | 0.2469 | % | fast_hot dip=0 | 0.2469 | 0.2469 | met | extracted core |
| Output change with the code frozen, calibrated at each of -40, 27 and 85 C and read at the other two, worst of the six changes | at most 0.5 | 0.320049 | % | fast_hot | 0.22535 | 0.32005 | met | extracted core |
| Temperature drift with the rhigh sheet alone at its bcs and wcs values | at most 0.7 | 0.52395 | % | tt rhspread=0.75 | 0.34503 | 0.52395 | met | extracted core |
| Temperature drift with rppd at wcs and rhigh at bcs | at most 0.7 | 0.558195 | % | slow_cold rhspread=0.6 | 0.558195 | 0.558195 | met | extracted core |
| Temperature drift with rppd at bcs and rhigh at wcs | at most 0.7 | 0.565335 | % | fast_hot rhspread=1.6666667 | 0.565335 | 0.565335 | met | extracted core |
| Calibrated output error with EN tied high through a 1 us supply ramp | at most 3 | 0.2469 | % | fast_hot tramp=1e-06 | 0.0619 | 0.2469 | met | extracted core |
| Output current noise at 100 kHz at the high end of the resistor spread, where the trim code and the DAC noise are largest | at most 12.9 | 12.8181 | pA/rtHz | tt rspread=1.25 | 12.164 | 12.818 | met | extracted core |
| Supply current after calibration at rspread 0.8 | at most 350 | 332.882 | uA | tt rspread=0.8 | 332.882 | 332.882 | met | extracted core |
| Least V_DS less V_DSAT of the main devices and cascodes in core (the master's included), dac7, pmirror, fold and mreg at the frozen code, at 1.08 V and 1.32 V, in the search state and after DONE | at least 50 | 52.4591 | mV | tt | 52.459 | 53.339 | met | extracted core |
| Master's main drain against the replica's during the search, as a magnitude, worst of 1.08 V and 1.32 V | at most 5 | 0.0580919 | mV | tt | 0.047731 | 0.058092 | met | extracted core |
| PGOOD rising trip over mismatch samples, below the 1.08 V minimum supply | at most 1.07 | 1.05943 | V | slow_cold sample 8 | 1.0547 | 1.0594 | met | extracted core |
| PGOOD rising trip: no calibration starts below 1.0 V | at least 1 | 1.04339 | V | fast_hot | 1.0434 | 1.0576 | met | extracted core |
| Supply at which the power-on reset asserts on a falling supply, below the 1.0 V dip floor | at most 0.95 | 0.723302 | V | slow_cold | 0.53358 | 0.7233 | met | extracted core |
| Supply at which the power-on reset releases, above the level where PGOOD's output is not yet defined | at least 0.5 | 0.612793 | V | fast_hot | 0.61279 | 0.8699 | met | extracted core |
| Supply current of the comparator and its interface cells with EN low, from a transient, over mismatch samples | at most 50 | 3.6332 | nA | slow_cold sample 5 | 3.6035 | 3.6332 | met | schematic |
| Largest output change with one of CODE[6:0] and DONE forced to the opposite level through 1 kohm, code frozen after DONE, CLK stopped | at most 0.05 | 0.000544727 | % | slow_cold | 0.00031894 | 0.00054473 | met | extracted core |
| Runs that end with DONE high on a code other than the undisturbed one, with PGOOD falling in 50 ns steps across the search's last four clock periods and the guard | at most 0 | 0 | runs | tt | 0 | 0 | met | RTL |
| Smallest output step between adjacent codes, signed: the output rises with code | at least 0 | 0.324156 | % | slow_cold | 0.32416 | 0.32903 | met | extracted core |
| Worst replica error from 450 ns to 1 us after the search's steps from code 64 to 32 and to 96, against its settled value | at most 0.05 | 0.039073 | % | slow_cold rspread=1.25 | 0.002186 | 0.039073 | met | extracted core |
| Phase margin of the loop through mreg and the master that holds MT at VREF, by Tian's method at NG | at least 55 | 56.7918 | deg | fast_hot rspread=0.8 | 56.792 | 62.465 | met | extracted core |
| Comparator offset of the nominal device with the real source networks, where kickback would show | at least -0.5, at most 0.5 | 0.0125 | mV | tt | -0.0125 | 0.0125 | met | schematic |
| Reference loop leaves the state of no current with the supply and EN already up and the op-amp's first stage low, and settles to 1% | at most 10 | 3.07006 | us | slow_cold | 1.8493 | 3.0701 | met | extracted core |
| Replica current against each output at 0.6 V during calibration, worst over the corner's supply, 1.08 V, 1.32 V and just below the PGOOD trip | at most 0.2 | 0.0016968 | % | fast_hot | 0.00070894 | 0.0016968 | met | extracted core |
| Phase margin of the loop that holds the fold's input node at VREF | at least 55 | 66.03042 | deg | fast_hot | 66.03 | 71.801 | met | extracted core |
| Model's trim code against the whole IP's transient calibration | at most 1 | 0 | codes | tt | 0 | 0 | met | model |
| Model against the whole analog part at DC on the output before trim, worst of codes 0, 64 and 127 | at most 1 | 0.10691 | % | fast_hot | 0.0097679 | 0.10691 | met | model |
| Calibrated output error at 3 sigma over resistor spread, mismatch, decision noise and temperature with the code frozen, read at -40, 27 and 85 C, from the model | at most 3 | 1.41037 | % | slow_cold | 1.1659 | 1.4104 | met | model |

The core's area from the layout is 7,008.7 um2 (`signoff run signoff/core.toml`, same run).

At the four crossing corners (doc/crossings.md, `make crossings` on commit 603eeb5, extracted core, before the set resistor, NCAS, filter, PGOOD and power-on reset of this design; not rerun since) every row was met: the calibrated error was at most 0.187%, the noise at most 12.4 pA/rtHz and compliance at most 0.90%. Across DONE, when the replica and fold switch off after the code is frozen, an output moves by 0.0014% at tt, 0.0005% at slow_cold and 0.064% at fast_hot in the run of the table above, and moved by 0.057% at the crossings (`cal`, done_shift_pct, extracted core). Through a 1 ms supply ramp with EN tied high, the calibrated error was 0.082% at tt, 0.174% at slow_cold and 0.086% at fast_hot, and DONE rose with VDD at 1.078, 1.080 and 1.071 V (`make ramp` on commit 67328f4, 2026-12-26, extracted core, outside CI, not rerun on this design). The codes were those of the calibration at full supply.

## Temperature drift

The code is found once, at the temperature of the power-up, and then held. The drift bench runs the DC trim search at -40, 27 and 85 C at the corner's process and supply, reads each code at the other two temperatures, and reports the largest of the six changes of any output, in % of the 100 uA target. Because the kit draws the rppd and rhigh sheets independently, the bench also scales the rhigh segment alone (rhspread) to its own bcs and wcs sheets while rppd stays at the corner's.

| Case | Codes at -40, 27 and 85 C | Change (%) | Limit (%) |
|---|---|---|---|
| tt | 50, 50, 50 | 0.225 | 0.5 |
| slow_cold | 77, 76, 76 | 0.294 | 0.5 |
| fast_hot | 25, 25, 26 | 0.320 | 0.5 |
| tt, rhigh at its bcs sheet (rhspread 0.75) | 46, 47, 48 | 0.524 | 0.7 |
| tt, rhigh at its wcs sheet (rhspread 1.25) | 54, 53, 53 | 0.345 | 0.7 |
| slow_cold (rppd wcs), rhigh at bcs (rhspread 0.6) | 69, 69, 70 | 0.558 | 0.7 |
| fast_hot (rppd bcs), rhigh at wcs (rhspread 1.667) | 32, 31, 31 | 0.565 | 0.7 |

The composite resistor is not flat at 27 C. Its second-order coefficient bows the value at room temperature away from both ends, so a part calibrated at room temperature and read at an end drifts more than one calibrated at one end and read at the other (0.225% against 0.104% at tt, doc/notes/set-resistor-drift.md). With the master's drain held at VREF by mreg, the circuit's own drift with an ideal set resistor is -0.03% at fast_hot, against +0.39% with the diode-connected master (same note). The figures in the table are from the drift bench of the clean-clone CI run of commit 6c50a71 (extracted core).

## Supply dips and the fallback code

The brownout bench dips the supply for 2 us with 1 us edges (whole IP with its logic, extracted core, the clean-clone CI run of commit 6c50a71).

| Dip | Corner | When | PGOOD | DONE | Code | Outputs |
|---|---|---|---|---|---|---|
| to 1.0 V | slow_cold | over the search's last decisions | fell | low to the end of the run | 50, the fallback code, search restarted | |
| to 1.0 V | fast_hot | after DONE, CLK stopped | fell | high throughout | 26, held | 0.247% from 100 uA once the supply is back |
| to 0 V | fast_hot | after DONE, CLK stopped | fell | low | 50, the fallback code | 0.247% from 100 uA 50 us after CLK restarts and a new calibration has run |

The dip during the search runs at slow_cold, where PGOOD trips most readily from the 1.08 V supply. The guard clocks then keep DONE low, so no bit decided at the low supply is left under DONE. The two dips after DONE share one calibration at fast_hot, where the fallback code lies furthest from the trimmed one and the dip to 1.0 V from 1.32 V is the largest supply step. Before the restart the fallback code gives the untrimmed spread of the part (about 25% over the resistor spread, see Calibration accuracy), so a host that stops CLK must restart it when DONE falls. In ngspice the verilated logic keeps its state through any dip, and its bridges read a dead supply as EN low with or without the power-on reset, so the reset cell's own levels come from the pgood bench (Sequence).

## Calibration accuracy

The error before trim is that of an IP whose code is held at the value that the typical set resistor needs, over the set resistor's spread of -20 to +25% about its typical value. The error after trim is that of the nominal devices over the same spread. The error at 3 sigma and the calibration yield add the mismatch of the replica against the outputs, the fold mirror, the DAC units and the comparator input pair, the noise at each of the seven decisions, and the drift of the set resistor with the code frozen, read where the part was calibrated and at both ends of -40 to 85 C with the rhigh sheet drawn apart from the rppd sheet (20,000 draws with a fixed seed, resistor spread uniform). A part counts towards the yield only if all four outputs are within 3% at every temperature read.

| Corner | Error before trim (%) | Error after trim (%) | Error at 3 sigma, calibration temperature (%) | Error at 3 sigma over temperature (%) | Yield (%) | LSB (% of I_R) | Code, model and transistors |
|---|---|---|---|---|---|---|---|
| tt | 25.07 | 0.268 | 1.07 | 1.17 | 100 | 0.556 | 50, 50 |
| slow_cold | 25.18 | 0.263 | 1.21 | 1.41 | 100 | 0.547 | 77, 77 |
| fast_hot | 24.75 | 0.272 | 0.97 | 1.37 | 100 | 0.561 | 26, 26 |

The model reads its block figures from simulations at the corner, each block biased by its neighbours: the analog path (reference loop, DAC, core, filter and fold) swept over every code gives the DAC's gain, the replica and output ratios at each code and the fold's transfer with its half-LSB offset. The comparator's systematic offset comes from its trip search with the real source networks, the decision noise from .noise of the comparator's input difference with an estimate of the pair's own thermal noise, the output noise from .noise, and the spreads from DC mismatch copies on the bias lines of one real analog path under the model's own statistical header. The drift term comes from the analog path held in its after-DONE state and swept from 85 to -40 C at codes 0 and 127, so it holds the circuit's own drift as well as the set resistor's, and each part is read at -40, 27 and 85 C (doc/notes/model-drift-terms.md). The model finds the code as the SAR does and gives the calibrated current. The bench then runs the whole IP's own calibration, with its comparator and logic, to 5.5 us past DONE: against it the model's calibrated current agrees within 0.012% at tt, 0.0036% at slow_cold and 0.071% at fast_hot, with the same code at every corner. On the output before trim at codes 0, 64 and 127 it agrees within 0.11% with the whole analog part at DC (`model/decks/whole.sp`), which the model is not built from. All figures are from the model bench of the clean-clone CI run of commit 6c50a71.

### Error budget

The design budget below splits the 3% limit between the error terms at the worst corner. Random terms add in quadrature at 3 sigma, and systematic terms add linearly. The model's measured error at 3 sigma, in the table above, takes the place of this sum in every row of the results.

| Term | Budget |
|---|---|
| rounded quantisation, half an LSB of the output | 0.27% |
| comparator offset, 3 sigma of 1.5 mV against 0.6 V | 0.75% |
| comparator mean offset with its real source networks | 0.08% |
| replica against an output, 3 sigma of 0.3% | 0.9% |
| fold mirror, 3 sigma of 0.25% | 0.75% |
| drain voltage of an output at 0.6 V against the replica's | 0.2% |
| gate leakage through the filter | 0.2% |
| switching residue at DONE | 0.1% |
| ground drop between an output and the replica, 0.05 mV (0.0065 mV in the drawn core) | 0.04% |
| worst total at the calibration temperature | 2.2% |
| drift with the code frozen, calibrated at any temperature of -40 to 85 C and read at any other | 0.7% |
| worst total over temperature | 2.9% |

VREF and R_ext are not in the budget. Their errors add to it 1:1 (Board requirements).

![Output current against resistor spread](spread.png)

## Supply current

| Condition | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|
| after calibration, outputs excluded (uA) | 289.8 | 264.4 | 319.4 | extracted core, `cal` |
| after calibration, rspread 0.8 (uA) | 332.9 | | | extracted core, `cal` |
| EN low, before the enable edge (uA) | 0.11 | 0.02 | 1.86 | extracted core, `cal` |

All three rows are from the cal bench of the clean-clone CI run of commit 6c50a71.

The EN-low figure is the mean supply current from 1 to 1.9 us of the cal bench, before EN rises at 2 us, with the supply at its full value and CLK running. With EN low the comparator's output latch is held low, and over 20 mismatch samples at slow_cold the comparator and its interface cells draw 3.6 nA (idle bench, schematic).

## Output compliance

An output holds its current within 0.53% over 0.4 to 0.9 V at slow_cold, the corner of the specification. Below 0.4 V the output cascode and then the main device leave saturation. The load that sets an output's voltage must keep it above the knee at the lowest supply and the highest current.

| Output voltage (V) | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.90 | 0.95 | 1.00 |
|---|---|---|---|---|---|---|---|---|---|---|
| change from 0.6 V (%) | -24.8 | -8.79 | -2.86 | -1.18 | -0.51 | -0.32 | -0.25 | +0.28 | +0.32 | +0.36 |

The output falls 2% below its value at 0.6 V at 0.220 V. The figures are from the compliance bench at slow_cold of the run named under Electrical characteristics (extracted core), which sweeps each output at DC from 50 mV to 50 mV below the supply at the code of the DC trim search (doc/notes/compliance-supply-dc.md). At the crossing ff_hot_low (ff, 85 C, 1.08 V) the change over 0.4 to 0.9 V was 0.77% in one run of the same bench there (`signoff sim crossings/crossings.toml compliance --corner ff_hot_low`, extracted core, before the set resistor gained its rhigh segment), because the output cascode leaves saturation below 0.53 V there (doc/notes/compliance-ff-hot.md).

![Output current against output voltage](compliance.png)

## Noise

Each output's current noise at 100 kHz, with the code frozen, is 10.18 pA/rtHz at tt, 10.12 at slow_cold and 10.40 at fast_hot (`noise`, extracted core, the clean-clone CI run of commit 6c50a71). At rspread 1.25, where the code and the DAC's share of the noise are largest, it reaches 12.82 pA/rtHz at tt, 12.16 at slow_cold and 12.61 at fast_hot, within the 12.9 pA/rtHz that leaves room for the 25 uA tap still to be built. The gate filter's resistor adds under 1 pA/rtHz (doc/notes/filter-noise.md). The stretch goal of 8 pA/rtHz is not met. ngspice's .noise runs with the code frozen and the clock stopped, so the figures hold after DONE, and no figure is given for the calibration itself.

VREF's noise reaches the outputs through I_R at 0.164 pA/rtHz per nV/rtHz at tt (0.156 to 0.165 over the corners and both resistor spreads, noise bench, vref_pa_per_nv), close to the 100 uA / 0.6 V = 0.167 of an ideal copy. The figures above are for a noiseless reference, and a reference's noise adds in quadrature (Board requirements).

![Output current noise](noise.png)

## Logic

The sequencer and SAR (`rtl/sar.sv`) take 177 standard cells and 2,690.8 um2 after the stock OpenROAD flow for ihp-sg13g2 (`flow/run.sh`, the clean-clone CI run of commit 6c50a71). With a 1 MHz clock and a 5% derate, the worst setup slack is 98.92 ns (slow corner, 1.08 V, 125 C) and the worst hold slack 0.135 ns (fast corner, 1.32 V, -40 C), from OpenSTA on the routed database with its extracted parasitics, one corner loaded at a time. The router and check_antennas report no violations. The Icarus reset test holds EN (after the power-on reset gate) and PGOOD low from time zero and finds no output unknown after any reset, including a power-on reset after DONE with the clock stopped.

CODE[6:0] and DONE are driven by buffers of their own (sg13g2_buf_1), apart from the DAC's switch gates, so a keeper, a pull-down or a tester on a pin leaves the outputs unmoved. With the code frozen after DONE and CLK stopped, each pin forced in turn to its opposite level through 1 kohm moves the outputs by at most 0.00054% (observe bench, extracted core, same run).

## Core layout

![Drawn core](core.png)

The core holds the master, the replica, the four outputs, their cascodes and their dummies. `layout/core.py` draws it with gdstk, and it measures 84.8 by 82.65 um (7,009 um2). The 60 main fingers (W = L = 6 um) form a 5 by 6 array of two-finger units whose lower half is the point reflection of the upper half, so each device's ten fingers lie symmetrically about the array centre. A ring of 36 dummy fingers surrounds the array, and the cascodes (W = 7.5 um, L = 0.5 um) sit in their own rows above and below it with four dummies. Every source reaches a Metal4 mesh over the substrate-tie rails through the same contacts and via stack, and the replica's return path is that of an output. From the drawn widths and lengths and the kit's resistance per contact and via cut, the worst difference in source voltage between an output after DONE and the replica during the search is 0.0065 mV. The filter capacitor and the other blocks are not drawn.

The drawn core is clean in the kit's DRC, matches `cells/core.spice` in LVS, and meets the kit's LU.b and wide-line spacing rules as measured by `tools/kit_rules.py` (no violations; every N+ area lies within 7.9 um of a substrate tie).

## Curves

![Power-up calibration at tt](calibration.png)

![Output current against trim code at tt](trim.png)

The plots are drawn by `tools/plots.py` from the clean-clone run of commit 384a6aa, whose master was still diode-connected, and have not been redrawn from the present circuit. The calibration, trim and noise decks at tt and the compliance deck at slow_cold are run again with their waveforms written out, and simulate the extracted core. The curve against resistor spread is the model's, from the block figures that the model bench wrote at each corner.

## Not characterised

The second output range and the ratioed 25 uA tap are not built. The noise stretch goal of 8 pA/rtHz is missed, as given under Noise. Both are listed in `signoff/pending`.
