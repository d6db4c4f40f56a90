# Headroom of the mirror stacks

## Symptom

In the master the diode runs from the cascode's drain, so V_DS(main) + V_DS(cascode) = V_GS(main), and both are saturated only while V_GS - V_DSAT(main) - V_DSAT(cascode) is above zero. That is 98 mV at tt, 205 mV at slow_cold and -6 mV at fast_hot, so the master's cascode runs in triode at fast_hot whatever NCAS is. The design keeps it there: its drain offset is common to every code and the calibration removes it through the replica. Every other main device and cascode must keep 50 mV above V_DSAT at every corner and at both ends of the supply.

The headroom bench (`benches/headroom.sp`) freezes the code by the DC trim search and reads V_DS and V_DSAT (the PSP model's vdss) at 1.08 V and 1.32 V, after DONE and in the search state at the same code. The extracted core renumbers its devices, so each core device is read through a probe finger of its own size outside the IP, biased by copies of the core's terminal voltages. The schematic cells are read directly. One finger stands for each device, because every finger of a device shares its four nets. It prints the least margin (margin_mv), the device that sets it, the master's cascode margin and the master's main-drain offset from the outputs' drains.

With the probe fingers in the circuit from the start, every trial of the trim search at slow_cold failed source stepping and fell back to the 30 us transient operating point, and the bench took 239 s there. On copies of the deck cut after the search, the controlled sources alone (a resistor in place of each finger) left the search without a fallback, and the fingers alone, tied to ground, brought the fallbacks back. The probes now enter the circuit only after the search, through an `.if` on a parameter that `alterparam` and `reset` switch on, and the bench takes 86 s at slow_cold with one fallback.

On the landed netlists (NCAS resistor 42 kohm, extracted core) it gave:

| Corner | margin_mv | Device, state, supply | master_offset_mv | master_cascode_mv |
|---|---|---|---|---|
| tt | -7.4 | pmirror xcbca, search, 1.08 V | 0.2 | -26.6 |
| slow_cold | -3.2 | dac7 xnma, search, 1.08 V | 5.6 | 73.1 |
| fast_hot | -47.4 | dac7 xnmcas, search, 1.08 V | -29.2 | -116.3 |

The core itself kept at least 67 mV on every device but the master's cascode. The failures all lie in stacks outside the core, at 1.08 V.

## Cause

Each failing stack is short of supply at 1.08 V, whatever the bias line that splits it.

| Stack | Room at 1.08 V | Needed with 50 mV on each device |
|---|---|---|
| pmirror unit and cascode into X (0.6 V), below a 0.1 V source resistor | 0.380 V at tt and fast_hot | 0.386 V at tt, 0.433 V at fast_hot |
| pmirror unit and cascode that feed the NCAS leg (xcba, xcbca), into NCAS | 1.08 V - 0.1 V - NCAS | as above |
| DAC turnaround main device and cascode (xnma, xnmcas) under dcas | dcas: 0.399 V at slow_cold, 0.451 V at tt, 0.514 V at fast_hot | 0.445, 0.535 and 0.624 V |

The pmirror units run at gm/ID 12 behind their noise-degenerating source resistors, and at 85 C their V_DSAT is 0.184 V and the cascodes' 0.149 V. The DAC turnaround sits at its zero-temperature-coefficient point (V_GS 0.55 V, V_DSAT 0.26 to 0.39 V), and dcas lies a PMOS reference unit's V_SG and the 0.1 V cascode offset below VDD. The fold's units (43 to 48 mV, set by the same dcas line) and the half-LSB source's cascode (28 mV at fast_hot) are short by less.

## Attempts

Each attempt was run with `signoff sim signoff/startcal.toml headroom` on the extracted core, attempt 1 at the three corners and attempts 2 and 3 at fast_hot, the corner of the least margin.

1. NCAS lowered by about 20 mV (NCAS leg resistor 42 to 37 kohm). This is kept. The output main drains fall from 0.33 to 0.31 V at tt, from 0.29 to 0.27 V at slow_cold and from 0.38 to 0.37 V at fast_hot, so the outputs' main devices keep 77 to 96 mV and their cascodes 85 mV or more. The master's drain offset at fast_hot falls from -29.2 to -20.4 mV, and the compliance knee moves down (doc/notes/compliance-ff-hot.md). The NCAS-leg copy xcbca rises from -7.4 to 16.0 mV at tt and from -43.7 to -24.1 mV at fast_hot. The least margin is -2.5 mV at tt (dac7 xnmcas), -3.2 mV at slow_cold (dac7 xnma) and -47.6 mV at fast_hot (dac7 xnmcas).
2. DAC turnaround cascodes halved in width (80 to 40 um), which moves the turnaround's drain down and the cascode's V_DS up. At fast_hot xnmcas rose from -47.6 to -27.3 mV and xnma fell from 37.1 to 11.1 mV, and their sum fell. Not kept.
3. PCAS raised by taking one of the four triode fingers out of the PCAS leg. At fast_hot and 1.08 V the pmirror units fell from 49 to 54 mV to 17 to 22 mV and the pass cascode rose from -2.7 to 29.6 mV. The two are limited to about 24 mV each at fast_hot, and at slow_cold the units had only 21 mV before the change. Not kept.

## Status

The headroom row (at least 50 mV at every corner) is not met and is listed in signoff/pending with the figures of attempt 1. Meeting it needs both less drop in the pmirror's units (a smaller source resistor, which raises the pass device's share of the output noise, or wider units) and a DAC reference and turnaround that share 1.08 V differently (a turnaround at lower V_DSAT, whose noise is multiplied by code/28 into the outputs, or a lower-V_SG reference). Both change the noise budget, which stands at 12.9 to 14.0 pA/rtHz against 15 at rspread 1.25 (doc/notes/filter-noise.md), so they need a design review of their own.

## Results after attempt 1

| Corner | margin_mv | Device, state, supply | master_offset_mv | master_cascode_mv | CPU time |
|---|---|---|---|---|---|
| tt | -2.5 | dac7 xnmcas, search, 1.08 V | 1.0 | -5.7 | 42 s |
| slow_cold | -3.2 | dac7 xnma, search, 1.08 V | 5.6 | 97.5 | 86 s |
| fast_hot | -47.6 | dac7 xnmcas, search, 1.08 V | -20.4 | -102.3 | 36 s |

The CPU times are single-thread user times of `signoff sim` on a shared machine. Apart from the turnaround, the least margins are the pmirror units at 1.08 V (35 mV at tt, 19 mV at slow_cold) and the NCAS-leg cascode xcbca (-24 mV at fast_hot).

The rows that NCAS can move were rerun on the 37 kohm netlist with the 60 ohm filter (`signoff sim`, extracted core, no mismatch samples):

| Bench | Corner | Figure | Limit |
|---|---|---|---|
| cal | tt | err_pct 0.098%, code 50 (0.080% and code 50 before), idd_ua 270.1 | 3% |
| cal | tt, rspread 0.8 | err_pct 0.249%, code 3, idd_ua 308.8 | 3%, 350 uA |
| cal | slow_cold | err_pct 0.186%, code 71 (0.174% and code 71 before) | 3% |
| cal | fast_hot | err_pct 0.243%, code 29 (0.086% and code 28 before) | 3% |
| replica | tt | diff_pct 0.00096% | 0.2% |
| replica | slow_cold | diff_pct 0.00063% | 0.2% |
| replica | fast_hot | diff_pct 0.00145% | 0.2% |
| trim | tt | step_pct 0.542%, min_step_pct 0.320%, margin_lsb 3.47 at rspread 0.8 and 18.04 at 1.25 | 0.6%, above 0, 2 LSB |
| loop | tt | pm_deg 88.73 at rspread 0.8, 77.87 at 1.25 | 55 deg |
| compliance | slow_cold | change_pct 0.522% | 2% |

At fast_hot the lower NCAS moved the master's operating point enough to change the code from 28 to 29, and the error rose to 0.24%, about half a step, which is what rounding can leave (the steps at fast_hot run from 0.32% to 0.53% in the trim bench of the clean-clone run of commit 49db9fd). The model bench and the mismatch samples were not rerun.

## Regulated master and the DAC into MT

With mreg holding MT at VREF, the master's stack is an output's stack at 0.6 V and its cascode is judged like every other device. The headroom bench now reads every main device and cascode of core (the master's included), dac7, pmirror, fold and mreg (tail, input pair and the mirror's output device) at 1.08 V and 1.32 V, in the search state and after DONE. It prints the least margin with its device (margin_mv) and the master's main-drain offset from the replica's during the search, as a magnitude and the worst of the two supplies (master_offset_mv). Every reading of a node or a device starts from a value that cannot pass, so a missing one stops the bench with no figure.

### DAC stacks at 1.08 V

Every stack of the DAC is tightest at fast_hot, where the unit's V_DSAT is 0.226 V and a cascode's 0.138 V even in weak inversion:

| Stack | Room | V_DSAT sum with 50 mV each | Least margin, fast_hot |
|---|---|---|---|
| reference unit and its cascode (the unit's gate is the cascode's drain) | V_SG of a unit, 0.475 V | 0.464 V | 54.0 mV (unit) |
| bit unit, bit cascode and steering switch into MT | VDD - VREF, 0.48 V | 0.464 V and the switch's 6 mV | 53.7 mV (cascode, MT at 0.6 V) |
| fold unit and cascode into the input node | VDD - VREF, 0.48 V | 0.405 V | 78 mV (unit) |
| half-LSB source, two units in series and switch | VDD - VREF, 0.48 V, less 61 mV of the upper unit in triode | 0.413 V with a cascode, 0.237 V without | 227 mV (lower unit, no cascode) |

The unit's W/L (1/4) cannot fall without taking the bit stack below 50 mV, and the rppd drop from dg to dcas (0.089 V at fast_hot) splits the reference stack and the bit stack evenly at fast_hot. The cascode-line finger's drop sits in the reference diode's own path, so dcas follows dg without a diode of its own. The half-LSB source lost its cascode, whose stack could not give both lower devices 50 mV at fast_hot, and its lower unit now has 227 mV. The fold's cascodes on dcas were split into 8 um fingers (doc/notes/pmos-wide-finger.md), which lowered their V_SG by about 20 mV, and the fold's units went from 35 to 61 mV at slow_cold. The steering switches now sit in VDD wells (doc/notes/dac-switch-well.md). The turnaround's V_DSAT is 0.357 V at fast_hot, and its V_GS there (0.52 V) is the drain of the pmirror's DAC copy cascode, which keeps 71 mV.

### Results

From `signoff sim signoff/startcal.toml headroom` at each corner, schematic core, code from the bench's own trim search. MT sat 3 to 57 mV below VREF with the first-cut mreg, which gives the bit cascodes that much extra; the DAC was sized for MT at 0.6 V, where its bit cascodes keep 53.7 mV at fast_hot.

| Corner | Code | margin_mv and its device | Least in dac7 | Least in fold | Least in core | master_offset_mv |
|---|---|---|---|---|---|---|
| tt | 50 | -11.4, mreg xinref, run, 1.08 V | 52.6, unit, search, 1.08 V | 67.7 | 79.4 | 0.88 |
| slow_cold | 76 | 19.6, pmirror xcba, search, 1.08 V | 52.5, unit, search, 1.08 V | 61.0 | 70.7 | 0.42 |
| fast_hot | 25 | -115.9, mreg xinref, search, 1.08 V | 54.0, reference unit, run, 1.08 V | 78.0 | 26.8 (master cascode, search, 1.32 V, MT at 0.543 V) | 3.43 |

Before these changes the same bench, on the first cut of the regulated master, read dac7's reference cascode at 46.8 mV at fast_hot, its bit cascodes at 44 mV once MT is at 0.6 V, the half-LSB cascode at 27 mV (fast_hot) and the fold's units at 35 mV (slow_cold). What is still short lies outside dac7 and the fold: the pmirror's units and NCAS-leg copy (15.8 mV at tt, 19.6 mV at slow_cold, -32.3 mV at fast_hot), mreg's input device on the NG side, in triode at tt and fast_hot, and with it MT below VREF, which takes the master's cascode to 26.8 mV at fast_hot and 1.32 V. The headroom row stays pending until those blocks are changed.
