# sabbias-startcal

sabbias-startcal is a self-calibrating bias-current IP for a 2.4 GHz receiver on IHP SG13G2, built from sg13_lv devices only. At power-up it trims its master current against one precision 6 kohm resistor off chip, then sinks four 100 uA currents for the LNA and LO buffers. Every current ratio is a count of one identical transistor finger, so the only absolute quantity on chip is the set resistor, and the calibration removes its spread. The set resistor is rppd with a short rhigh segment in series that cancels its temperature coefficient, so the code found at power-up holds over temperature, and a code once found survives a supply dip with the clock stopped. It runs from 1.08 to 1.32 V and from -40 to 85 C.

```
VREF ──┬───────────────────────────────────────────────────────┐
       │                                                       │
    [ota]──PG──[pmirror]── I_R ──────────────────▶ MT         [strongarm]── CMP ──┐
       │         └─ 2/13 I_R ─ NMOS 2:4 ─▶ [dac7] ─▶ MT        ▲                  │
       X                          MT, VREF ─▶ [mreg] ─▶ NG     REXT (6k + Cpin)   │
       │     [cbias] [startup] [pgood] [por]                   ▲                  │
   R_set (rppd+rhigh)            [core: master at MT]          │                  │
       │                NG ─┬─────────────▶ replica ──▶ [fold] ◀── half LSB        │
      VSS                   └─[filter]────▶ IOUT1..4                               │
CLK, EN, PGOOD ──▶ [iface] ──▶ [sar: sequencer and 7-bit SAR] ◀───────────────────┘
                                   └─▶ CODE[6:0], REPL_EN, COMP_EN, DONE
```

The op-amp forces VREF across the set resistor, so I_R = VREF / R_set, about 78 uA. A cascoded PMOS mirror copies I_R into MT, the drain of the master's cascode, and 2/13 of I_R into the DAC. An NMOS turnaround doubles that into a reference diode of 56 PMOS unit fingers, so each unit carries I_R / 182, and every selected unit adds its current into MT through a PMOS steering switch. A small amplifier, mreg, holds MT at VREF by driving the master's gate line NG, so the master carries I_R (1 + code / 182) with its drain at the outputs' 0.6 V, and every transistor in the signal path stays saturated at 1.08 V. The outputs copy NG through a gate filter, and a fifth unit output, the replica, copies it without the filter. The replica is folded into REXT, and a StrongARM latch compares that node with VREF while the SAR searches. A half-LSB source at the fold input makes the search round rather than truncate. After seven decisions the code is held, DONE rises and the replica path switches off. The calibration removes the spread of the on-chip resistor and of every mirror ratio, and the calibrated output is VREF / R_ext to within the matching of replica, fold and outputs, so the accuracy of VREF and of the external resistor passes to the outputs unchanged. Once the code is frozen the outputs follow I_R = VREF / R_set, so VREF's drift and noise after the search pass 1:1 as well, and the datasheet's board requirements turn that into limits on the reference.

## Results

The table is typed out by `tools/results_table.py signoff/core.toml signoff/startcal.toml` from the reports of the last whole run, which is named with it. The column From says where each figure comes from: the core netlist extracted from the drawn GDS (with the other blocks as hand-written transistor netlists and the logic verilated inside ngspice), the schematic alone (benches that hold no core), the drawn geometry itself (the ground drop), the Python model (whose inputs are simulated on the extracted core at the same corner), the RTL in its own testbench, or the logic routed by the stock OpenROAD flow. signoff's own status lines read "on the schematic" for every simulated row, because the blocks other than the core are not drawn.

Run: `.ci/run` on a clean clone of commit 09a9d9b, 2026-12-27, with an empty HOME, on 8 cores that carried nothing else. The whole of `.ci/run` took 1,889 s (31.5 minutes), over the 30-minute goal, and exited with code 0. signoff/core.toml ended in SIGNOFF PASS: the drawn core has zero DRC errors, an LVS match, core_compliance and the ground row met and an area of 7,008.7 um2, and its planted layout fault is caught by LVS. signoff/startcal.toml met all 55 of its spec items (1,417 s), caught its three planted faults (335 s) and ended in SIGNOFF PASS. Its one missed row is the noise stretch row, which gates nothing and is listed in `signoff/pending`. signoff noted that in the noise, supply, cal_ramp, headroom and observe benches an operating point converged only by ngspice's transient fallback.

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

### Run time of each bench

Every run is one ngspice thread. The table is typed out by `tools/bench_times.py build/signoff/startcal/spec` from the run folders of the same run of 09a9d9b, from the deck to the last line of the log. The machine carried no other work, and the figures are wall times. The total of 10,978 s is not yet a third below the 9,211 s of the run of commit 384a6aa, before the regulated master, the pin buffers and the PGOOD guard.

| Bench | Runs | Sum of runs (s) | Longest run (s) | Where |
|---|---|---|---|---|
| cal | 12 | 3636 | 488 | slow_cold |
| model | 3 | 1251 | 558 | slow_cold |
| trim | 5 | 1048 | 217 | fast_hot |
| cal_ramp | 3 | 845 | 292 | tt_tramp_1e-06 |
| brownout | 2 | 743 | 463 | fast_hot_dip_0 |
| pgood | 23 | 579 | 30 | slow_cold_sample_6 |
| settle | 9 | 452 | 61 | fast_hot_rspread_1 |
| noise | 6 | 442 | 156 | fast_hot_rspread_1.25 |
| bias_start | 9 | 372 | 78 | slow_cold_tramp_0.001 |
| drift | 7 | 342 | 74 | tt |
| replica | 3 | 241 | 85 | slow_cold |
| supply | 3 | 184 | 98 | tt |
| comparator | 33 | 171 | 7 | tt |
| headroom | 3 | 156 | 77 | tt |
| observe | 3 | 138 | 93 | slow_cold |
| loop | 6 | 104 | 22 | slow_cold_rspread_1.25 |
| flow | 1 | 76 | 76 | tt |
| dead_start | 3 | 72 | 26 | slow_cold |
| compliance | 1 | 68 | 68 | slow_cold |
| fold_loop | 3 | 23 | 9 | slow_cold |
| idle | 20 | 18 | 1 | slow_cold_sample_1 |
| logic | 1 | 9 | 9 | tt |
| leakage | 3 | 8 | 3 | tt_temp_85 |
| all | 162 | 10978 | | |

## Use

Two commands do all the set-up. The first runs one calibration of the whole IP at the typical corner, about 5 minutes on one core, and ends with a short summary: the corner, the code, each output in uA with its error from 100 uA, DONE's time and the supply current. signoff's full output goes to `build/cal.log`, and the deck and ngspice log of the run to `build/cal/`. The second runs the tests: pytest, the kit-rule script on the drawn core, then `signoff run` on each configuration in `signoff/` (`signoff/core.toml` for the drawn core alone, `signoff/startcal.toml` for the whole IP with the model, the logic testbench and the flow), then it prints `signoff/pending`.

```
make cal
make test
```

`make layout` draws the core (`layout/core.py`, written to `build/gds/core.gds`, never committed) and prints each device's source-to-ground resistance times its current; `make kit-rules` measures the kit's LU.b and wide-line spacing rules on it (`tools/kit_rules.py`); `make layout-plot` redraws `doc/core.png`.

The project needs these tools on the PATH: ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3 with the packages of `requirements.txt` (pytest, gdstk and numpy), which `make venv` installs in a virtual environment, `build/venv`, that the Makefile puts first on the path of every bench, matplotlib and KLayout (for the plots and the layout picture only), and `signoff`, the project's sign-off command, which draws on the kit's own DRC, LVS and extraction decks. The IHP SG13G2 PDK must lie under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs the packages that it can, the Python ones through `make venv` because a fresh system Python is externally managed, and checks for the rest.

Two longer runs stay outside CI: `make crossings` (the block benches and the whole calibration with its noise, compliance and supply benches at the four crossing corners, about 10 minutes on 8 cores, doc/crossings.md) and `make ramp` (a calibration through a 1 ms supply ramp at each corner; its last results, 26 to 31 minutes a corner on one thread with the 20 ns step limit of commit 67328f4, are in doc/design_review.rst row S2 and the datasheet, and it has not been run with the 15 ns limit of the current deck).

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which holds every limit not yet met with its best figure and every part of the specification not built yet. It holds two items: the second output range and the 25 uA tap, which the specification defers, and the noise stretch row, which is missed and gates nothing.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `refloop`, `startcal_analog` and `startcal` are the levels above them; `core.spice` and `dac7.spice` are typed out by generators in `tools/` and say so |
| `layout/` | the gdstk script of the drawn core, its placement list (shared with `tools/gen_core.py`) and the KLayout script of its picture |
| `rtl/` | the sequencer and SAR in SystemVerilog, the d_cosim wrapper and its build script |
| `model/` | the Python model of errors and noise (`startcal.py`) and its command bench, which simulates the model's inputs at each corner and the whole IP's calibration it is compared with (`bench.py`, `measure.py`, with its decks in `model/decks/`); `spice.py` runs ngspice for the command benches |
| `flow/` | the script that takes the logic through the stock OpenROAD flow and times it at the slow and fast corners, with its configuration and SDC |
| `benches/` | plain ngspice decks, one a bench |
| `tools/` | device and cell tables from ngspice sweeps, generators of the regular netlists, the kit-rule script, the plot script, and the scripts that type out the results table and the run time of each bench from a signoff run |
| `tests/` | pytest tests of the Python tools and the model, with their cases in `tests/cases/`; `tests/logic/` holds the logic's Verilator testbench and Icarus reset test; `tests/faults/` holds the planted faults, patches that signoff applies to a copy |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the four crossing corners, run by `make crossings` outside CI (doc/crossings.md) |
| `doc/` | datasheet, design review, crossing results, design notes and the plots |
