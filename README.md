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

Run: `.ci/run` on a clean clone of commit 6c50a71, 2026-12-27, with an empty HOME, on 8 cores that other simulations shared for the whole run (a load of 9 to 12). The whole of `.ci/run` took 3,057 s (51 minutes), over the 30-minute goal, and exited with code 2, and its simulations 2,360 s. signoff/core.toml ended in SIGNOFF PASS: the drawn core has zero DRC errors, an LVS match, core_compliance and the ground row met and an area of 7,008.7 um2, and its planted layout fault is caught by LVS. In signoff/startcal.toml 53 of its 55 spec items passed, its three planted faults were caught (551 s), and it ended in SIGNOFF FAIL. The two that failed are the headroom and master_offset rows: the headroom bench still read the DAC's switch gates at the top level, where the separate pin buffers of this commit had made them internal nets, and printed no figure at any corner. Commit 9ab3a03 reads them inside `startcal_analog`, and `signoff sim signoff/startcal.toml headroom --corner tt` on it and `--corner slow_cold,fast_hot` gave 52.46, 52.48 and 53.34 mV (at least 50) and master drain offsets of 0.058, 0.048 and 0.052 mV (at most 5); the whole of CI was not rerun on it. The clean-clone run before it, on commit 4f373d7 with the regulated master but before the pin buffers, the PGOOD guard and the bench reading checks, was green in every row (headroom 52.46, 52.48 and 53.34 mV, the opposite-sheet drift rows 0.558 and 0.566%) but took 2,330 s on idle cores. signoff noted that in the noise, supply, cal_ramp and observe benches an operating point still converged only by ngspice's transient fallback. `tools/results_table.py` stops at the headroom row of that run, which holds no figure, so the table below is still the one typed out from the 384a6aa run of the diode-connected master, before the regulated master, the rebuilt DAC reference chain, the pin buffers and the PGOOD guard; the figures of the current design are in the datasheet, each with its run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Each output of the extracted core changes by at most 2% over 0.4 to 0.9 V | at most 2 | 0.529141 | % | slow_cold | 0.529141 | 0.529141 | met | extracted core |
| Ground drop seen by an output after DONE against the replica during the search, from the drawn source network | at most 0.2 | 0.006517 | mV | tt | 0.006517 | 0.006517 | met | drawn geometry |
| Calibrated output error, typical corner | at most 3 | 0.07582 | % | tt | 0.07582 | 0.07582 | met | extracted core |
| Each output at 0.6 V within 3% of 100 uA after trim | at most 3 | 0.1913 | % | slow_cold | 0.0573 | 0.1913 | met | extracted core |
| Calibrated output error over a fixed-seed mismatch run | at most 3 | 0.6603 | % | tt sample 4 | 0.2443 | 0.6603 | met | extracted core |
| Calibrated output error, stretch | at most 1.5 | 0.1913 | % | slow_cold | 0.0573 | 0.1913 | met (stretch) | extracted core |
| Outputs within 1% of final 50 us after enable, calibration included | at most 1 | 0.00630478 | % | tt | 0 | 0.0063048 | met | extracted core |
| Supply current after calibration, outputs excluded | at most 350 | 271.249 | uA | tt | 271.249 | 271.249 | met | extracted core |
| Output current noise at 100 kHz, code frozen | at most 15 | 11.2096 | pA/rtHz | slow_cold | 9.8133 | 11.21 | met | extracted core |
| Output current noise at 100 kHz, stretch | at most 8 | 11.2096 | pA/rtHz | slow_cold | 9.8133 | 11.21 | missed (stretch) | extracted core |
| Output change over 0.4 to 0.9 V | at most 2 | 0.525384 | % | slow_cold | 0.525384 | 0.525384 | met | extracted core |
| Output change from 1.08 to 1.32 V, code frozen | at most 1 | 0.110193 | % | slow_cold | 0.043875 | 0.11019 | met | extracted core |
| Op-amp loop phase margin at both ends of the rppd spread | at least 55 | 69.81495 | deg | slow_cold rspread=0.8 | 69.815 | 88.679 | met | extracted core |
| Reference loop leaves its zero-current state and settles to 1%: EN step at full supply (tramp 0), supply ramps of 1 us and 1 ms with EN high | at most 10 | 1.415349 | us | slow_cold tramp=0 | 0 | 1.4153 | met | extracted core |
| Largest output step between adjacent codes | at most 0.6 | 0.542325 | % | tt | 0.53596 | 0.54232 | met | extracted core |
| Trim range beyond the target at both ends of the resistor spread | at least 2 | 3.75798 | LSB | tt rspread=0.8 | 3.758 | 18.521 | met | extracted core |
| StrongARM input offset, standard deviation | at most 2 | 0.9785575 | mV | tt, sigma of 30 samples | 0.9785575 | 0.9785575 | met | schematic |
| Output shift from gate leakage through the filter, hot | at most 0.2 | 0.000250531 | % | fast_hot temp=85 | 2.5642e-05 | 0.00025053 | met | extracted core |
| Model against transistors on calibrated current | at most 1 | 0.325262 | % | slow_cold | 0.087343 | 0.32526 | met | model |
| Calibration yield over resistor spread and mismatch, from the model | at least 99.7 | 100 | % | tt | 100 | 100 | met (stretch) | model |
| SAR codes found exactly by the self-checking bench, of 128 | at least 128 | 128 | codes | tt | 128 | 128 | met | RTL |
| Outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met | RTL |
| Worst setup slack, slow and fast | at least 0 | 98.8694 | ns | tt | 98.8694 | 98.8694 | met | routed logic |
| Worst hold slack, slow and fast | at least 0 | 0.1367 | ns | tt | 0.1367 | 0.1367 | met | routed logic |
| Routing and antenna violations | at most 0 | 0 | violations | tt | 0 | 0 | met | routed logic |
| Output error once the supply is back from a 2 us dip to 1.0 V with CLK stopped after DONE | at most 3 | 0.1923 | % | slow_cold dip=1.0 | 0.1923 | 0.1923 | met | extracted core |
| DONE still high once the supply is back from the 1.0 V dip | at least 1 | 1 | flag | slow_cold dip=1.0 | 1 | 1 | met | extracted core |
| PGOOD fell during the 1.0 V dip, so the hold was exercised | at least 1 | 1 | flag | slow_cold dip=1.0 | 1 | 1 | met | extracted core |
| DONE low after a 2 us dip to 0 V, before CLK runs again | at most 0 | 0 | flag | fast_hot dip=0 | 0 | 0 | met | extracted core |
| Code after the dip to 0 V against the fallback code held before EN | at least 0, at most 0 | 0 | codes | fast_hot dip=0 | 0 | 0 | met | extracted core |
| Output error 50 us after CLK restarts following the dip to 0 V | at most 3 | 0.0573 | % | fast_hot dip=0 | 0.0573 | 0.0573 | met | extracted core |
| Output change with the code frozen, calibrated at one end of -40 to 85 C and read at the other, worst of both directions | at most 0.5 | 0.1095 | % | slow_cold | 0.045 | 0.1095 | met | extracted core |
| Temperature drift with the rhigh sheet alone at its bcs and wcs values | at most 0.7 | 0.4483 | % | tt rhspread=1.25 | 0.371 | 0.4483 | met | extracted core |
| Temperature drift with rppd at wcs and rhigh at bcs | at most 0.7 | 0.6664 | % | slow_cold rhspread=0.6 | 0.6664 | 0.6664 | met | extracted core |
| Temperature drift with rppd at bcs and rhigh at wcs | at most 0.7 | 0.9162 | % | fast_hot rhspread=1.6666667 | 0.9162 | 0.9162 | not met | extracted core |
| Calibrated output error with EN tied high through a 1 us supply ramp | at most 3 | 0.192 | % | slow_cold tramp=1e-06 | 0.0573 | 0.192 | met | extracted core |
| Output current noise at 100 kHz at the high end of the resistor spread, where the trim code and the DAC noise are largest | at most 15 | 13.8953 | pA/rtHz | slow_cold rspread=1.25 | 12.613 | 13.895 | met | extracted core |
| Supply current after calibration at rspread 0.8 | at most 350 | 309.996 | uA | tt rspread=0.8 | 309.996 | 309.996 | met | extracted core |
| Least V_DS less V_DSAT of the main devices and cascodes in core, dac7, pmirror and fold at the frozen code, at 1.08 V and 1.32 V, the master's cascode excepted | at least 50 | -53.461 | mV | fast_hot | -53.461 | -2.5755 | not met | extracted core |
| PGOOD rising trip over mismatch samples, below the 1.08 V minimum supply | at most 1.07 | 1.06278 | V | slow_cold sample 16 | 1.0528 | 1.0628 | met | extracted core |
| PGOOD rising trip: no calibration starts below 1.0 V | at least 1 | 1.04338 | V | fast_hot | 1.0434 | 1.0576 | met | extracted core |
| Supply at which the power-on reset asserts on a falling supply, below the 1.0 V dip floor | at most 0.95 | 0.723182 | V | slow_cold | 0.5334 | 0.72318 | met | extracted core |
| Supply at which the power-on reset releases, above the level where PGOOD's output is not yet defined | at least 0.5 | 0.612698 | V | fast_hot | 0.6127 | 0.86994 | met | extracted core |
| Supply current of the comparator and its interface cells with EN low, from a transient, over mismatch samples | at most 50 | 3.59801 | nA | slow_cold sample 9 | 3.5743 | 3.598 | met | schematic |
| Smallest output step between adjacent codes, signed: the output rises with code | at least 0 | 0.317824 | % | fast_hot | 0.31782 | 0.32039 | met | extracted core |
| Comparator offset of the nominal device with the real source networks, where kickback would show | at least -0.5, at most 0.5 | -0.0125 | mV | tt | -0.0125 | 0.0125 | met | schematic |
| Reference loop leaves the state of no current with the supply and EN already up and the op-amp's first stage low, and settles to 1% | at most 10 | 2.329564 | us | slow_cold | 1.4839 | 2.3296 | met | extracted core |
| Replica current against each output at 0.6 V during calibration, worst over the corner's supply, 1.08 V, 1.32 V and just below the PGOOD trip | at most 0.2 | 0.00143045 | % | fast_hot | 0.00062263 | 0.0014304 | met | extracted core |
| Phase margin of the loop that holds the fold's input node at VREF | at least 55 | 66.85573 | deg | fast_hot | 66.856 | 72.037 | met | extracted core |
| Model's trim code against the whole IP's transient calibration | at most 1 | 1 | codes | slow_cold | 0 | 1 | met | model |
| Model against transistors on the output before trim, worst of codes 0, 64 and 127, with the copy ratios read at code 64 | at most 1 | 0.677617 | % | fast_hot | 0.33968 | 0.67762 | met | model |
| Calibrated output error at 3 sigma over resistor spread, mismatch, decision noise and temperature with the code frozen, from the model | at most 3 | 1.43014 | % | slow_cold | 1.1585 | 1.4301 | met | model |

### Run time of each bench

Every run is one ngspice thread. The table is typed out by `tools/bench_times.py build/signoff/startcal/spec` from the run folders of the 6c50a71 run, from the deck to the last line of the log. On that run the machine carried more runs than cores, so the figures are wall times of shared cores and overstate CPU time by up to half. On the idle 4f373d7 run the benches summed to 13,856 s (cal 3,087, model 1,525, comparator 1,411). The comparator's trip search now takes one transient of about 8 to 13 s a run, and the comparator is clocked only from two clocks before the first trial to the last decision, which cut a cal run at tt from 418 to 306 s of CPU time under the same load (doc/notes/comparator-clock-window.md). The total is not yet a third below the 9,211 s of 384a6aa.

| Bench | Runs | Sum of runs (s) | Longest run (s) | Where |
|---|---|---|---|---|
| cal | 12 | 5814 | 777 | slow_cold |
| model | 3 | 2254 | 1005 | slow_cold |
| trim | 5 | 1548 | 324 | fast_hot |
| cal_ramp | 3 | 1499 | 501 | slow_cold_tramp_1e-06 |
| brownout | 2 | 1396 | 881 | fast_hot_dip_0 |
| pgood | 23 | 1096 | 60 | slow_cold_sample_1 |
| settle | 9 | 773 | 102 | slow_cold_rspread_1.25 |
| noise | 6 | 658 | 262 | fast_hot_rspread_1.25 |
| drift | 7 | 622 | 145 | tt |
| bias_start | 9 | 455 | 92 | slow_cold_tramp_0.001 |
| replica | 3 | 413 | 155 | slow_cold |
| comparator | 33 | 276 | 13 | tt |
| headroom | 3 | 272 | 129 | tt |
| supply | 3 | 246 | 131 | tt |
| observe | 3 | 221 | 150 | slow_cold |
| flow | 1 | 168 | 168 | tt |
| loop | 6 | 163 | 45 | slow_cold_rspread_1.25 |
| dead_start | 3 | 101 | 39 | slow_cold |
| compliance | 1 | 94 | 94 | slow_cold |
| idle | 20 | 37 | 3 | slow_cold_sample_6 |
| fold_loop | 3 | 36 | 14 | slow_cold |
| logic | 1 | 16 | 16 | tt |
| leakage | 3 | 10 | 4 | tt_temp_85 |
| all | 162 | 18168 | | |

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
