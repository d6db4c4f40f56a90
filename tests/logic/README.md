# Logic testbenches

The sequencer and SAR in `rtl/sar.sv` are checked by two testbenches. `sar_bench.sv` runs in Verilator around a behavioural model of the analog and checks the search and the sequence. `sar_reset.sv` runs in Icarus Verilog and checks that no output is unknown after a reset. Both are built and run by `run.sh`, which is the signoff command bench `logic`.

## Comparator model

The StrongARM latch is modelled as a flip-flop on the falling edge of CLK, enabled by COMP_EN, that holds its output while COMP_EN is low. It answers high (REXT below VREF) when the code present at that edge is at most the target code. This is the behaviour of the fold with its half-LSB source, so the search rounds and must end exactly on the target. The SAR reads the answer on the next rising edge.

## Sequence checked

Clock numbers count rising edges from the first one after EN and PGOOD are both high. Every output is checked after every rising edge against the table below, and 1 ns after EN or PGOOD falls, before any further clock edge. F is the fallback code, `FALLBACK_CODE` in `rtl/sar.sv`, which the bench reads from the design.

| Clock | CODE | REPL_EN and COMP_EN | DONE |
|---|---|---|---|
| 1 to 2 | F | low | low |
| 3 to 18 | F | high | low |
| 19 | 64 | high | low |
| 20 to 25 | the decided bits of the target, with the next bit under test set | high | low |
| 26 to 28 | the target | high | low |
| 29 and after | the target | low | high |

PGOOD passes through the two synchronising flip-flops, which EN releases, so the sequencer sees it by clock 2 and switches the replica and the comparator on at clock 3. The 16 settling clocks end when bit 6 is set at clock 19. The comparator decides on the falling edges that follow clocks 19 to 25, and the SAR takes the seven decisions on clocks 20 to 26. Clocks 27 to 29 are the guard. DONE rises on clock 29, on the same edge as REPL_EN and COMP_EN fall, and only if the synchronised PGOOD was high at every edge of the search and the guard.

EN low clears every output at once to its reset value (CODE at F, the rest low). A PGOOD fall before DONE acts only through the synchronisers: the sequence runs on for two more rising edges, and on the third the outputs return to their reset values until PGOOD is back, when the sequence starts again from clock 1. Once DONE is high, a PGOOD fall changes nothing: CODE and DONE hold until EN falls.

The power-on reset reaches the logic through the EN receiver in `cells/iface.spice`, which passes EN only while the supply is good, so to the logic a power-on reset is a short EN low. The bench applies it with the clock stopped, as after a deep supply dip, and then the outputs must reach their reset values with no clock edge.

## Cases

Every target code from 0 to 127 is run once. The target number modulo 4 selects the case:

| Target modulo 4 | Case |
|---|---|
| 0 | EN falls during the search, then a complete calibration follows |
| 1 | PGOOD falls during the search, then a complete calibration follows |
| 2 | a complete calibration, EN falls after DONE, then a second calibration |
| 3 | a complete calibration; the clock stops and PGOOD falls, the clock runs again while PGOOD is low, then PGOOD returns, with CODE and DONE held throughout; then, with the clock stopped and PGOOD low again, a power-on reset, and a second calibration once the clock runs and PGOOD returns |

A search is cut after one of clocks 19 to 25, which steps with the target, so every decision is interrupted by each input. The input that rises last changes between EN and PGOOD every four targets. Inputs change in the low half of the clock, at a phase that also steps with the target. Nothing is random.

A target is counted as found only when every check of its case passes, so a correct final code with a wrong sequence is a miss. Each failed check is printed with the target, the case, the clock, the output, its value and the expected value.

## Supply dips during the search

After the 128 targets, the bench runs calibrations with a supply dip for targets 42 and 85, whose bits are complementary. From the start of the dip every comparator decision is inverted, as after a decision taken below the PGOOD trip, and PGOOD falls 500 ns later, the deglitch delay of the PGOOD cell. Both last 2 us. The PGOOD fall is swept in 50 ns steps from 25 ns after clock 22 to 25 ns before clock 29, across the search's last four clock periods and the guard, so no fall lands on a clock edge. Each run ends 40 clocks after PGOOD returns. A run that ends with DONE high on a code other than the target counts as disturbed.

The guard covers a PGOOD delay of up to 1.5 us. Copies of the bench with a delay of 1400 ns and 1600 ns found 0 and 4 disturbed runs, and copies of the RTL with one guard clock, or with DONE on the last decision, found 40 and 80.

## Reset test

The reset test holds EN and PGOOD low from time zero and searches for code 85. EN here is the pin after the power-on reset gate, which is low at power-up even where the pin is tied high. Both inputs take their values at declaration, with no assignment at time zero, as pins tied at power-up would. EN rises after three clocks and PGOOD three clocks later. PGOOD falls after clock 21 and rises again, and EN falls after clock 23. EN rises again, and the next calibration runs to clock 32, after DONE, before PGOOD falls. The code is held for three clocks, PGOOD rises, and the logic runs to clock 32 before EN falls. After the next calibration has run to clock 32, the clock stops, PGOOD falls and a power-on reset follows, then the clock runs again and a last calibration runs to clock 32. The ten output bits are checked 1 ns after each reset is asserted and after every rising edge of the test. The comparator output is unknown until its first evaluation.

## Figures

| Figure | Meaning | Pass |
|---|---|---|
| codes_found | targets whose every check passed, of 128 | 128 |
| failed_checks | failed output checks over all targets | 0 |
| calibrations | complete calibrations run (192) | |
| dip_runs | calibrations with a supply dip (280) | |
| disturbed_done | dip runs that end with DONE high on a code other than the target | 0 |
| dip_done_low | dip runs that end with DONE low | |
| unknown_outputs | output bits that were X or Z, summed over every check of the reset test | 0 |
| reset_checks | checks made by the reset test (201) | |

## Running

`run.sh` must be given a work folder in `SIGNOFF_DIR`, for example:

```
SIGNOFF_DIR=$PWD/build/logic sh tests/logic/run.sh
```

It builds both testbenches there and exits non-zero when a build or a simulation fails, or when either simulation reaches its limit of simulated time. Failed checks do not change the exit status, because they are reported in the figures.

The planted fault `tests/faults/sar_compare_sense.patch` inverts the comparator sense of the SAR, and the bench then finds no code.
