# sabbias-startcal

sabbias-startcal is a self-calibrating bias-current IP for a 2.4 GHz receiver on IHP SG13G2, built from sg13_lv devices only. At power-up it trims its master current against one precision 6 kohm resistor off chip, then sinks four 100 uA currents for the LNA and LO buffers. Every current ratio is a count of one identical transistor finger, so the only absolute quantity on chip is the rppd set resistor, and the calibration removes its spread. It runs from 1.08 to 1.32 V and from -40 to 85 C.

```
VREF ──┬────────────────────────────────────────────────────┐
       │                                                    │
    [ota]──PG──[pmirror]── I_R copy ──────▶ master (top)  [strongarm]── CMP ──┐
       │         └─ 2/13 I_R ─ NMOS 1:1 ─▶ [dac7] ─▶ master (cascode source)  │
       X                                                    ▲                 │
       │     [cbias] [startup] [pgood] [por]                REXT (6k + Cpin)  │
   R_set (rppd+rhigh)            [core]                     ▲                 │
       │                NG ─┬─────────────▶ replica ──▶ [fold] ◀── half LSB    │
      VSS                   └─[filter]────▶ IOUT1..4                           │
CLK, EN, PGOOD ──▶ [iface] ──▶ [sar: sequencer and 7-bit SAR] ◀───────────────┘
                                   └─▶ CODE[6:0], REPL_EN, COMP_EN, DONE
```

The op-amp forces VREF across the set resistor, so I_R = VREF / R_set, about 78 uA. A 7-bit DAC of PMOS unit fingers adds code x I_R / 182 at the source of the master cascode. The replica output is folded into REXT, and a StrongARM latch compares that node with VREF while the SAR searches. A half-LSB source at the fold input makes the search round rather than truncate. After seven decisions the code is held, DONE rises and the replica path switches off. Because VREF sets both I_R and the target, its error cancels, and the calibrated output is VREF / R_ext to within the matching of replica, fold and outputs.

## Results

The table is typed out by `tools/results_table.py signoff/core.toml signoff/startcal.toml` from the reports of the last whole run, which is named with it. The column From says where each figure comes from: the core netlist extracted from the drawn GDS (with the other blocks as hand-written transistor netlists and the logic verilated inside ngspice), the schematic alone (benches that hold no core), the drawn geometry itself (the ground drop), the Python model (whose inputs are simulated on the extracted core at the same corner), the RTL in its own testbench, or the logic routed by the stock OpenROAD flow. signoff's own status lines read "on the schematic" for every simulated row, because the blocks other than the core are not drawn.

Run: `.ci/run` on a clean clone of commit 49db9fd, 2026-12-26, with an empty HOME. The whole of `.ci/run` took 1,321 s (22 minutes) on 8 cores: pytest, the build, the kit-rule script, `signoff run signoff/core.toml` and `signoff run signoff/startcal.toml` (its simulations 980 s, its planted faults 290 s). The last clean-clone run, of commit 39861ff (1,377 s, after the 1 ms ramp record and a design note), gave the same table. Both configurations end in SIGNOFF PASS. The drawn core has zero DRC errors, an LVS match, core_compliance and the ground row met and an area of 7,008.7 um2, and its planted layout fault (tests/faults/layout_column_sign.patch) is caught by LVS. The whole IP meets all 31 rows that gate, and its three planted faults are caught: a Miller network on the wrong node of the op-amp (tests/faults/ota_miller_node.patch) by the loop row, a DAC bit drawn with one unit missing (tests/faults/dac_bit4_unit.patch) by trim_step, and a SAR that keeps the bit under test on the wrong comparator level (tests/faults/sar_compare_sense.patch) by logic_codes. Of the stretch rows, the calibrated error of 1.5% and the calibration yield of 99.7% are met, and the noise of 8 pA/rtHz is missed (11.09 pA/rtHz at slow_cold). signoff noted that in the noise and cal_ramp benches one operating point converged only by ngspice's transient fallback (doc/notes/trim-search-operating-point.md).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Each output of the extracted core changes by at most 2% over 0.4 to 0.9 V | at most 2 | 0.515695 | % | slow_cold | 0.515695 | 0.515695 | met | extracted core |
| Ground drop seen by an output after DONE against the replica during the search, from the drawn source network | at most 0.2 | 0.006517 | mV | tt | 0.006517 | 0.006517 | met | drawn geometry |
| Calibrated output error, typical corner | at most 3 | 0.07958 | % | tt | 0.07958 | 0.07958 | met | extracted core |
| Each output at 0.6 V within 3% of 100 uA after trim | at most 3 | 0.17389 | % | slow_cold | 0.07958 | 0.17389 | met | extracted core |
| Calibrated output error over a fixed-seed mismatch run | at most 3 | 0.6501 | % | tt sample 8 | 0.1446 | 0.6501 | met | extracted core |
| Calibrated output error, stretch | at most 1.5 | 0.17389 | % | slow_cold | 0.07958 | 0.17389 | met (stretch) | extracted core |
| Outputs within 1% of final 50 us after enable, calibration included | at most 1 | 0.00630502 | % | tt | 0 | 0.006305 | met | extracted core |
| Supply current after calibration, outputs excluded | at most 350 | 270.094 | uA | tt | 270.094 | 270.094 | met | extracted core |
| Output current noise at 100 kHz, code frozen | at most 15 | 11.0938 | pA/rtHz | slow_cold | 10.114 | 11.094 | met | extracted core |
| Output current noise at 100 kHz, stretch | at most 8 | 11.0938 | pA/rtHz | slow_cold | 10.114 | 11.094 | missed (stretch) | extracted core |
| Output change over 0.4 to 0.9 V | at most 2 | 0.531577 | % | slow_cold | 0.531577 | 0.531577 | met | extracted core |
| Output change from 1.08 to 1.32 V, code frozen | at most 1 | 0.114187 | % | slow_cold | 0.048812 | 0.11419 | met | extracted core |
| Op-amp loop phase margin at both ends of the rppd spread | at least 55 | 70.06665 | deg | fast_hot rspread=1.25 | 70.067 | 88.721 | met | extracted core |
| Reference loop leaves its zero-current state and settles to 1%: EN step at full supply (tramp 0), supply ramps of 1 us and 1 ms with EN high | at most 10 | 1.414754 | us | slow_cold tramp=0 | 0 | 1.4148 | met | extracted core |
| Largest output step between adjacent codes | at most 0.6 | 0.542068 | % | slow_cold | 0.53466 | 0.54207 | met | extracted core |
| Trim range beyond the target at both ends of the resistor spread | at least 2 | 3.2017 | LSB | tt rspread=0.8 | 3.2017 | 18.253 | met | extracted core |
| StrongARM input offset, standard deviation | at most 2 | 0.8198424 | mV | tt, sigma of 30 samples | 0.8198424 | 0.8198424 | met | schematic |
| Output shift from gate leakage through the filter, hot | at most 0.2 | 0.00207068 | % | fast_hot temp=85 | 0.00022499 | 0.0020707 | met | extracted core |
| Model against transistors on calibrated current | at most 1 | 0.0159929 | % | fast_hot | 0.0019423 | 0.015993 | met | model |
| Calibration yield over resistor spread and mismatch, from the model | at least 99.7 | 100 | % | tt | 100 | 100 | met (stretch) | model |
| SAR codes found exactly by the self-checking bench, of 128 | at least 128 | 128 | codes | tt | 128 | 128 | met | RTL |
| Outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met | RTL |
| Worst setup slack, slow and fast | at least 0 | 98.9261 | ns | tt | 98.9261 | 98.9261 | met | routed logic |
| Worst hold slack, slow and fast | at least 0 | 0.1257 | ns | tt | 0.1257 | 0.1257 | met | routed logic |
| Routing and antenna violations | at most 0 | 0 | violations | tt | 0 | 0 | met | routed logic |
| Calibrated output error with EN tied high through a 1 us supply ramp | at most 3 | 0.17375 | % | slow_cold tramp=1e-06 | 0.07973 | 0.17375 | met | extracted core |
| Supply current after calibration at rspread 0.8 | at most 350 | 308.793 | uA | tt rspread=0.8 | 308.793 | 308.793 | met | extracted core |
| Output current noise at 100 kHz at the high end of the resistor spread, where the trim code and the DAC noise are largest | at most 15 | 14.1958 | pA/rtHz | slow_cold rspread=1.25 | 13.065 | 14.196 | met | extracted core |
| Smallest output step between adjacent codes, signed: the output rises with code | at least 0 | 0.318517 | % | fast_hot | 0.31852 | 0.32091 | met | extracted core |
| Comparator offset of the nominal device with the real source networks, where kickback would show | at least -0.5, at most 0.5 | -0.0125 | mV | tt | -0.0125 | 0.0125 | met | schematic |
| Reference loop leaves the state of no current with the supply and EN already up and the op-amp's first stage low, and settles to 1% | at most 10 | 2.315917 | us | slow_cold | 1.5278 | 2.3159 | met | extracted core |
| Replica current against each output at 0.6 V during calibration, worst over the corner's supply, 1.08 V, 1.32 V and just below the PGOOD trip | at most 0.2 | 0.00317874 | % | fast_hot | 0.00076329 | 0.0031787 | met | extracted core |
| Phase margin of the loop that holds the fold's input node at VREF | at least 55 | 67.59159 | deg | fast_hot | 67.592 | 72.323 | met | extracted core |
| Model's trim code against the transistors' DC trim search | at most 1 | 0 | codes | tt | 0 | 0 | met | model |
| Model against transistors on the output before trim, worst of codes 0, 64 and 127 | at most 1 | 0.0203673 | % | fast_hot | 0.0034592 | 0.020367 | met | model |
| Calibrated output error at 3 sigma over resistor spread and mismatch, from the model | at most 3 | 1.16098 | % | slow_cold | 0.92553 | 1.161 | met | model |

## Use

Two commands do all the set-up. The first runs one calibration of the whole IP at the typical corner and prints the code and the four output currents (i1 to i4, in uA). The second runs the tests: pytest, the kit-rule script on the drawn core, then `signoff run` on each configuration in `signoff/` (`signoff/core.toml` for the drawn core alone, `signoff/startcal.toml` for the whole IP with the model, the logic testbench and the flow), then it prints `signoff/pending`.

```
make cal
make test
```

`make layout` draws the core (`layout/core.py`, written to `build/gds/core.gds`, never committed) and prints each device's source-to-ground resistance times its current; `make kit-rules` measures the kit's LU.b and wide-line spacing rules on it (`tools/kit_rules.py`); `make layout-plot` redraws `doc/core.png`.

The project needs these tools on the PATH: ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3 with the packages of `requirements.txt` (pytest, gdstk and numpy), which `make venv` installs in a virtual environment, `build/venv`, that the Makefile puts first on the path of every bench, matplotlib and KLayout (for the plots and the layout picture only), and `signoff`, the project's sign-off command, which draws on the kit's own DRC, LVS and extraction decks. The IHP SG13G2 PDK must lie under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs the packages that it can, the Python ones through `make venv` because a fresh system Python is externally managed, and checks for the rest.

Two longer runs stay outside CI: `make crossings` (the block benches and the whole calibration with its noise, compliance and supply benches at the four crossing corners, about 10 minutes on 8 cores, doc/crossings.md) and `make ramp` (a calibration through a 1 ms supply ramp at each corner, 26 to 31 minutes a corner on one thread; its last results are in doc/design_review.rst row S2 and the datasheet).

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which holds every limit not yet met with its best figure and every part of the specification not built yet. It holds four items: the second output range and the 25 uA tap, which the specification defers; the noise stretch row, which is missed and gates nothing; the headroom row, which is missed at 1.08 V in the pmirror and the DAC turnaround (three attempts in doc/notes/cascode-headroom.md); and the drift row with the rhigh sheet at its wcs value and rppd at bcs at fast_hot, where the circuit's own drift adds to the resistor's (three sizings in doc/notes/set-resistor-drift.md).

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
