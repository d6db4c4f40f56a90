Design review
=============

The plan was reviewed before any circuit was drawn by working concrete cases through it at the worst corner. Each finding below names the case that failed, its severity, the change made to the plan, and the bench or run of this project that covers it. A run marked pending is listed in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A DAC fed from the 1/13 copy of I_R can only sink current from the master, so the search runs to code 127 and the outputs sit near 24 uA.
     - high
     - An NMOS one-to-one turnaround feeds a 28-unit PMOS reference diode, and the PMOS DAC units add their current at the source of the master cascode.
     - ``trim`` bench: ``min_step_pct`` above zero (project row ``trim_monotonic``), ``trim_range`` at rspread 0.8 and 1.25
   * - R2
     - At slow_cold a fold diode at gm/ID 5 to 8 needs 0.67 to 0.8 V of V_SG, which pushes the replica drain below its cascode knee, so every output is trimmed high.
     - high
     - The fold runs at gm/ID 15 or more, the replica is switched by its cascode gate, and its drain keeps 50 mV above the knee.
     - ``cal`` prints ``v_replica`` at every corner
   * - R3
     - StrongARM kickback of 30 to 65 fC lands on unequal source capacitances (5 pF at REXT, 10 pF at VREF), a systematic offset of 3 to 6 mV that a sigma row does not see.
     - medium
     - Identical on-chip rppd and cap_cmim networks sit in front of both comparator inputs, so the kickback is common mode.
     - ``comparator`` bench, nominal run with the real source networks (project row ``comparator_mean_offset``); the ``model`` bench runs the same search at every corner and carries the mean offset into the calibration
   * - R4
     - A plain SAR stops at the last code below the target, so the error spans a whole LSB.
     - medium
     - A half-LSB source of two DAC units in series feeds the fold input during the search, so the SAR rounds.
     - ``cal`` at every corner; the ``logic`` bench finds every one of the 128 target codes exactly with a comparator model that rounds as the half-LSB source does (row ``logic_codes``); the model's code against the DC trim search (project row ``model_code``)
   * - R5
     - With EN tied high through a 1 ms supply ramp the search runs near 0.7 V and ends at code 127, and the flip-flops' power-up state was assumed.
     - high
     - ``pgood`` holds the logic in reset until VDD is above its trip point and I_R flows. The logic has an asynchronous reset.
     - ``cal_ramp`` bench at tramp 1 us and 1 ms (project rows ``ramp_calibration``); the Icarus reset test in the ``logic`` bench holds EN high from time zero and toggles PGOOD and EN mid-search (row ``logic_reset``, no unknown output)
   * - R6
     - From the EN-low state the PMOS cascode line sits near VDD, so pulling PG low alone passes no current and the start-up never releases. The first decision also came before the loop had settled.
     - medium-high
     - The start-up also pulls the PMOS cascode line low and the NMOS line high until I_R flows, and the sequencer waits 16 clocks. A first cut showed a second dead state, in which the op-amp, biased from the loop it drives, holds the gate line up; the start-up now also feeds the op-amp's bias diode (doc/notes/startup-dead-state.md).
     - ``bias_start`` at tramp 0 (EN step from the EN-low state), 1 us and 1 ms; project row ``startup_dead_state`` (``dead_start`` bench, supply and EN up, op-amp first stage low)
   * - R7
     - The crossings first named were not the ones the specification's ranges allow. ss transistors with bcs capacitors take the loop from 58 to about 53 degrees.
     - medium
     - The crossings are ss at -40 C and 1.32 V, ff at 85 C and 1.08 V, ss with bcs passives and ff with wcs passives, with ``loop``, ``leakage`` and ``bias_start`` among the benches run.
     - ``make crossings``: every row met at the four crossings, with the whole calibration, noise, compliance and supply on the extracted core; loop at least 67.3 degrees (doc/crossings.md)
   * - R8
     - A filter bypass that opened two clocks after DONE stays shorted if the host stops CLK at DONE.
     - low
     - The filter needs no bypass, so everything switches on the edge that raises DONE.
     - ``cal`` stops CLK at 36 us, 5.5 us after DONE, in every run
   * - R9
     - A one-sided figure that meets its maximum only by being negative fails, as the leakage shift and a settling time counted from the end of a slow ramp do.
     - medium
     - Error and change figures with a maximum print as magnitudes (the worst of four outputs). Settling time counts from the EN edge or from VDD at 99% and is clamped at zero. Margins, slacks, phase margin, the minimum step and each comparator offset sample keep their sign (see S1).
     - known-answer tests of every measurement written in Python; bench prints
   * - R10
     - The noise budget missed the pass device, whose noise returns in every copy, and the DAC reference chain, whose noise grows with code. The total reached 12 to 15 pA/rtHz.
     - high
     - The DAC reference carries 2/13 of I_R into 28 units, the filter resistor is at most 1 kohm, and every device is in the budget.
     - ``noise`` at every corner; project row ``noise_high_spread`` at rspread 1.25
   * - R11
     - Half an LSB of quantisation and the cold gm/ID left the error budget at 2.7%.
     - medium
     - Rounding (R4), core sized for gm/ID at most 10 at slow_cold with 340 um2 per output, comparator target 1.5 mV.
     - ``calibrated_current_mismatch``, ``comparator_offset``
   * - R12
     - A model that reruns the calibration and a comparator search at every corner, with a fault that reruns it, takes the signoff run to 26 to 40 minutes.
     - medium
     - The cal deck is held to 4 minutes and the model to 6 minutes a corner.
     - run time of the whole CI run, recorded in the README; the ``model`` bench takes about 2 minutes at tt and fast_hot and up to 5 at slow_cold on one thread (doc/notes/model-bench-runtime.md)
   * - R13
     - A steering DAC draws its full 54 uA at every code, and PG-fed currents scale with 1/rspread, so the supply reached 331 uA at rspread 0.8.
     - low
     - Unselected DAC units turn off at DONE.
     - ``power``; project row ``power_low_spread`` at rspread 0.8
   * - R14
     - Six devices of 200 um2 with dummy rows need about 4,000 um2, and a 15,000 um2 filter capacitor buys nothing at 100 kHz.
     - low
     - Core 5,000 um2 at 340 um2 per output, filter capacitor of a few pF.
     - ``make layout`` (layout/core.py): the drawn core is 84.8 by 82.65 um, 7,009 um2, over the plan's 5,000 um2; the 60 main and 36 dummy fingers of 36 um2 take 3,456 um2, and the spacing, the cascode rows, the ground mesh and the gate lines the rest. The filter capacitor (cap_cmim, 50 by 50 um, 3.8 pF) lies outside the core and is not drawn.
   * - S1
     - Printing every one-sided figure as a magnitude lets an unstable loop (-60 degrees prints 60), a short trim range, a negative slack and a comparator sigma of 3.3 mV (which prints 2.0 mV as a magnitude) pass.
     - high
     - Only error and change figures with a maximum print as magnitudes. Phase margin, trim margin, minimum step, slacks and each comparator offset sample print with their sign.
     - ``loop``, ``trim`` and ``comparator`` benches print signed figures
   * - S2
     - On a slow supply ramp PGOOD rises near 1.0 V and the whole search ends below 1.08 V, where the replica stack may lose its headroom. The code is then frozen.
     - medium
     - PGOOD trips between 1.03 and 1.05 V, and the reference loop is sized to hold I_R down to the trip point. The calibrated error after a 1 ms ramp is held to 3% at every corner. In the signoff sim runs of ``make ramp`` on commit 67328f4 (extracted core, 2026-12-26) the 1 ms ramp ends with err_pct 0.082% at tt, 0.174% at slow_cold and 0.086% at fast_hot, with DONE at VDD 1.078, 1.080 and 1.071 V, so the whole search ran below 1.08 V at tt and fast_hot and still chose the codes of the calibration at full supply (50, 71 and 28).
     - project row ``ramp_calibration``: the 1 us ramp in every signoff run; the 1 ms ramp by ``make ramp`` outside CI (26 to 31 minutes a corner on one thread), recorded in this row
   * - S3
     - Calibrated current and noise can pass on the schematic core while a drawn core with a 4 mV drop along its source line shifts one output by 3 to 4%.
     - medium
     - ``cal``, its mismatch samples and ``noise`` must run on the core netlist extracted from the GDS built in the same run, and fail if that netlist is missing.
     - ``signoff/startcal.toml`` gives the core its layout (``build/gds/core.gds``, built by ``make layout``), so every bench of the configuration simulates the netlist that signoff extracts in the same run; a missing GDS fails the run

The landed first cut and the plan for the drawn core were reviewed once more in the same way. Rows T1 to T5 and B1 to B5 are the findings of that round.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The core's main devices run at gm/ID 8 without degeneration, so 1 mV between two sources moves an output by about 0.8%. About 600 uA flows in the core's ground during the search, and the replica's 100 uA stops at DONE after the code is frozen.
     - high
     - Every unit has the same source contacts and its own via stack into a Metal4 mesh over the tie rails, with the star (the vss pin) at the array centroid. ``layout/core.py`` solves the drawn source network at the kit's sheet and per-cut resistances, with every device on (search) and with the replica off (after DONE).
     - project row ``core_ground`` in ``signoff/core.toml`` (figure ``core_ground.drop_mv``, at most 0.2 mV); ``cal`` prints each output's change across DONE (``done_shift_pct``)
   * - T2
     - ``core.spice`` held four main and four cascode dummies as row ends, and a 60-finger single row would be 450 um long.
     - medium
     - A two-dimensional array of two-finger units whose lower half is the point reflection of the upper half, so each device's ten fingers are placed symmetrically about the centre. Cascodes sit in their own rows above and below, a full ring of dummy fingers surrounds the main array, and ``layout/placement.py`` is the one placement list of the drawing and of ``tools/gen_core.py``.
     - LVS of the drawn core in ``signoff/core.toml``; ``calibrated_current_mismatch`` on the extracted core
   * - T3
     - The replica drain followed VDD less the fold's V_SG (0.49 V at slow_cold, 0.90 V at fast_hot, outputs at 0.6 V), so the replica read up to 0.27% high at fast_hot.
     - medium
     - The fold's input is a cascode drain held at VREF by a small amplifier that drives the mirror gate (doc/notes/fold-replica-drain.md).
     - ``replica`` bench at every corner, project row ``replica_match`` (at most 0.2%)
   * - T4
     - Eight fixed-seed samples at tt show no 3-sigma tail.
     - medium
     - The model carries the tail from block spreads to a 3-sigma error and a yield.
     - ``model`` bench at every corner: project row ``model_error_3sigma`` (at most 3%, the 99.73rd percentile of the error of every output over 20,000 draws of resistor spread and block mismatch) and the stretch row ``calibration_yield``
   * - T5
     - The loop, bias_start and dead_start benches loaded the reference loop with a stand-in (a superseded turnaround, one master, 10 of 60 cascodes on ncas).
     - low
     - The three benches drive the real dac7, core, filter and fold through ``benches/refloop_core.inc``; dead_start also times the ncas line and one output.
     - ``loop``, ``bias_startup`` and ``startup_dead_state`` at every corner
   * - B1
     - At slow_cold and 1.08 V the fold's diode node sits at 0.57 V, so the replica drain cannot be held at 0.6 V below it, and a hold bias drawn from VREF moves I_R when REPL_EN falls.
     - high
     - The input node is no longer the diode node. The amplifier's tail comes from four DAC units, VREF meets only a MOS gate, and the amplifier is switched off with REPL_EN.
     - ``replica`` bench at slow_cold and just below the PGOOD trip (1.02 V); its loop in ``fold_loop`` with project row ``fold_loop`` (at least 55 degrees)
   * - B2
     - A model that runs the cal and trim transients and 30 comparator transients would take about 24 minutes a corner, and a fault on it doubles that.
     - high
     - The model's DAC figures come from one swept operating point and the faults aim at short benches. Its comparison with the transistors was first a DC trim search and is now the whole IP's own calibration to just past DONE, about 3 minutes a corner (D4).
     - the whole CI time in the README; the planted faults rerun ``loop``, ``trim_step``, ``logic_codes`` and the core's LVS, never ``cal`` or a model row
   * - B3
     - ``$SIGNOFF_HEADER`` loads the mismatch sections only for a row with samples, so a model's own mismatch benches would draw no mismatch.
     - medium-high
     - The model's command writes its own statistical header and fails on a zero spread.
     - ``model/bench.py`` writes the header with the kit's mismatch sections and a fixed seed, and prints the spreads it finds; pytest ``tests/test_model.py`` fails on a zero spread and on a missing or garbled block figure
   * - B4
     - Calibration is closed-loop, so a model that returns VREF/R_ext agrees with the transistors within 0.56%, and a missing DAC unit moves model and transistors together.
     - medium
     - Project rows on the model's code and untrimmed current; the model's circuit fault is caught by ``trim_step``.
     - project rows ``model_code`` (at most one code) and ``model_untrimmed`` (codes 0, 64 and 127 within 1%); planted fault ``dac_bit4_unit`` (bit 4 drawn with 15 units) caught by ``trim_step``
   * - B5
     - Extraction is capacitance only, so no simulated row sees a drawn ground drop; a replica return through two via cuts against an output's eight would cost 0.27% on every output.
     - medium
     - Equal return paths by construction (the script stops if the source contact counts differ), and the drop computed from the drawn geometry.
     - ``core_ground`` as in T1; the planted layout fault ``layout_column_sign`` is caught by LVS

The landed IP was reviewed once more as its users would meet it: over temperature with the code frozen, through supply dips with the clock stopped, at the headroom of every stack, and as a clean-clone CI run on a loaded machine and on a fresh one. Rows D1 to D8 are the findings on the landed IP, and rows P1 to P5 the findings on the plan made to fix them. A row whose figure is still missed is listed in ``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The code is frozen at power-up, but the rppd set resistor (+170 ppm/K) moved the outputs 2.1% over -40 to 85 C: code 48 found at -40 C and held at 85 C gave 98.1 uA, code 53 found at 85 C and held at -40 C gave 102.1 uA.
     - high
     - The set resistor is rppd 2 by 55.15 um in series with rhigh 3 by 0.95 um (6.5% of the total, -2300 ppm/K), sized so that the composite's first-order coefficient cancels at the typical sheets (doc/notes/set-resistor-drift.md). The model carries the drift of each part of the resistor.
     - command bench ``drift`` (trim search at one end of the range, outputs read at the other, both directions): project row ``drift`` (at most 0.5% at every corner); ``model_error_3sigma`` over temperature
   * - D2
     - CLK may stop after DONE, but a dip to 1.0 V for 2 us tripped PGOOD, whose reset cleared the code and DONE, and IOUT1 stayed at 78.6 uA. The rising PGOOD trip was 1.053 V at slow_cold with 6.7 mV of offset sigma.
     - high
     - After DONE a PGOOD fall holds the code and DONE; only EN low clears them, and a power-on reset cell (``cells/por.spice``) pulls the logic's EN low where the supply fell below the flip-flops' retention. The code's reset value is the fallback code 50. pgood has a larger input pair and a 0.3 us deglitch (doc/notes/brownout-reset.md, doc/notes/pgood-trip-margin.md).
     - ``brownout`` bench, first run (1.0 V dip at slow_cold): project rows ``brownout_hold_error``, ``brownout_hold_done``, ``brownout_hold_pgood``; ``pgood`` bench: ``pgood_rise_cold`` (20 mismatch samples at slow_cold, at most 1.07 V), ``pgood_rise_floor``, ``por_assert``, ``por_release``; ``logic`` bench and its Icarus reset test
   * - D3
     - The master's cascode was in triode (V_DS 99 mV against V_DSAT 126 mV at tt, 43 against 159 mV at fast_hot) and its main drain sat 30 mV from the outputs'. The DAC turnaround was at 253 mV against 257 mV at slow_cold, and its comment gave the wrong gm/ID. The 0.90% compliance at ff_hot_low was not traced.
     - medium
     - NCAS is about 20 mV lower (its leg resistor 42 to 37 kohm), which takes the master's drain offset at fast_hot from -29 to -20 mV and keeps the outputs' devices at 77 mV or more. The pmirror units and the DAC turnaround are short of supply at 1.08 V whatever NCAS is, and are not fixed (three attempts in doc/notes/cascode-headroom.md). The ff_hot_low compliance comes from the output cascode leaving saturation below 0.53 V there, where the two V_DSAT add to 0.417 V (doc/notes/compliance-ff-hot.md).
     - ``headroom`` bench: project row ``headroom`` (at least 50 mV), missed and listed in ``signoff/pending``
   * - D4
     - The model biased its block decks at node voltages copied from the whole IP and compared itself with a DC trim search that decided each bit ideally, so its 0.016% agreement showed only that the parts add up at borrowed bias points. It had no drift or decision-noise term.
     - medium
     - Every block is biased by its neighbours: the model sweeps the analog path (refloop, dac7, core, filter and fold with ammeters between them) over every code and reads its ratios there, and its mismatch copies sit on the bias lines of one real path. It runs the whole IP's transient calibration itself and is compared with it. A drift term takes each part of the set resistor at both ends of the range with the rhigh sheet drawn apart from rppd's, and a decision-noise term adds the simulated noise at the comparator's inputs to an estimate of the pair's own (doc/notes/model-borrowed-bias.md).
     - ``model_agreement``, ``model_code``, ``model_untrimmed`` and ``model_error_3sigma`` at every corner; pytest ``tests/test_model.py`` and ``tests/test_model_bench.py``, which also fail when the model's copy ratio or LSB divider disagrees with the cells and the cal bench
   * - D5
     - The filter's 500 ohm and 3.8 pF put its pole at 84 MHz, so it removed nothing at 100 kHz, while its resistor added 2.24 pA/rtHz at tt against a comment that said it added none.
     - low
     - The filter resistor is 59 ohm (rppd 10 by 2 um) and its comment calls it RF isolation of the output gates (doc/notes/filter-noise.md).
     - ``noise`` and ``noise_high_spread``; ``gate_leakage``
   * - D6
     - On a loaded machine ``.ci/run`` failed after 74 minutes: compliance, an 830 us transient at a 20 ns step, had not finished at slow_cold after 30 minutes, and the model stopped at its own 10-minute ngspice time-out.
     - high
     - Compliance and supply take their code from the DC trim search and sweep at DC (doc/notes/compliance-supply-dc.md). The noise bench keeps its operating point between its four analyses, and the model sweeps codes in gray order instead of running a trim search (doc/notes/bench-reload-runtime.md). No bench or script has a wall-clock time-out of its own.
     - the whole CI time and each bench's CPU time in the README
   * - D7
     - On a fresh Debian machine ``.ci/run`` stopped at ``pip install``, because the system Python is externally managed.
     - medium
     - ``.ci/run`` installs python3-venv and ``make venv`` puts the packages of ``requirements.txt`` in ``build/venv``, which the Makefile puts first on the path of every bench.
     - ``.ci/run`` on a clean clone with an empty HOME
   * - D8
     - The comparator's output latch had no defined state while EN was low: in half of ten mismatch samples at slow_cold it started half-way between its states, and the interface buffer it drives drew 4 to 6.5 uA.
     - low
     - An NMOS holds the latch low while the comparator is idle, with a matching off device on the other side (doc/notes/comparator-idle-latch.md).
     - ``idle`` bench: project row ``comparator_idle`` (20 mismatch samples at slow_cold, at most 50 nA); ``comparator_offset`` and ``comparator_mean_offset``
   * - P1
     - In the master V_DS(main) + V_DS(cascode) = V_GS(main), and V_GS - V_DSAT(main) - V_DSAT(cascode) is -6 mV at fast_hot, so no NCAS saturates the master's cascode without pushing the outputs into triode.
     - high
     - The master's cascode stayed in triode by design, its offset common to every code and removed through the replica, and the headroom row excluded it. That exception is gone: the regulated master of rows E2 and Q3 below puts the master's cascode at NCAS with its drain at VREF, and the headroom row judges it like every other device.
     - ``headroom`` prints ``master_cascode_mv`` and ``master_offset_mv`` beside the least margin; ``drift`` and ``supply`` show what is left over temperature and supply
   * - P2
     - Quarter units would take the core to about 580 devices, and brownout, rext_fault, drift and the model's own transient added at every corner would take CI to about 40 minutes.
     - high
     - The half-size unit belongs to the output modes, which are not built yet (``second_range_and_tap`` in ``signoff/pending``). Brownout runs its shallow dip at slow_cold and its deep dip at fast_hot, each with its reason, and every new bench was timed before it was added.
     - the whole CI time and each bench's CPU time in the README
   * - P3
     - The kit draws the rppd and rhigh sheets independently, and with the two at opposite corners the drift of the resistor alone reaches +0.57% and -0.66%, which the joint corners never show.
     - medium
     - A parameter ``rhspread`` scales the rhigh segment alone, and the model draws the rhigh sheet apart from rppd's.
     - project rows ``drift_rhigh_spread`` (tt, rhspread 0.75 and 1.25), ``drift_rhigh_low_cold`` (slow_cold, rhigh at bcs) and ``drift_rhigh_high_hot`` (fast_hot, rhigh at wcs), each at most 0.7%; the last is missed, because the circuit drifts by itself at fast_hot in the same sense, and is listed in ``signoff/pending`` with three sizings in doc/notes/set-resistor-drift.md
   * - P4
     - A smaller copy takes the shared noise by its ratio but its own unit noise only by the square root, so the tap would reach 3.88 pA/rtHz against 3.75 at slow_cold and rspread 1.25.
     - medium
     - Belongs to the tap and the 50 uA range, which are not built yet.
     - ``second_range_and_tap`` in ``signoff/pending``
   * - P5
     - After a dip to 0 V the power-on reset clears DONE and loads the fallback code, and with CLK stopped nothing follows, so a figure read while DONE is high has no sample.
     - low
     - The deep-dip run checks that DONE is low and the fallback code is held, then restarts CLK and requires the outputs within 3% 50 us later. The datasheet tells a host that stops CLK to restart it when DONE falls.
     - ``brownout`` bench, second run (0 V dip at fast_hot): project rows ``brownout_reset_done``, ``brownout_reset_code`` and ``brownout_restart_error``

The plan's answer to rows D3 and E2 of the last round, a regulated master, was reviewed before it was built, and rows E1, E2 and Q1 to Q3 are the findings that the build had to meet. Row P1 above no longer holds: the master's cascode is at NCAS like an output's and its drain is held at VREF, so the headroom row judges it with every other device.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At 1.08 V the DAC's NMOS turnaround drained into the PMOS cascode line, 0.1 V below the reference diode's node: with 50 mV on each device its output side was 46, 84 and 110 mV short at slow_cold, tt and fast_hot. Its self-biased diode-side cascode sat in triode at fast_hot, and the pmirror's pass stack had 0.38 V against 0.43 V needed there.
     - high
     - The turnaround drains into the reference diode's node and has no cascodes. The PMOS cascode line comes from a leg of its own, an rppd drop below the diode's node carried by one turnaround finger (doc/notes/dac-reference-chain.md). The pmirror units are shorter and wider at the same gate area, each on a source resistor of rppd and rhigh whose drop falls as V_DSAT rises with temperature, and the copy that biases NCAS has no cascode (doc/notes/pmirror-headroom.md). NMOS cascodes on NCAS in the turnaround were tried against its supply change and taken out, because they left no headroom (doc/notes/dac-turnaround-supply.md).
     - ``headroom`` bench: project row ``headroom`` (at least 50 mV on every main device and cascode, master included, in the search state and after DONE, at every corner); ``supply``
   * - E2
     - The master's cascode in triode left its main drain 20 mV from the outputs' at fast_hot, and that offset moving with temperature was most of the circuit's own drift, so no rhigh length met both opposite-sheet drift rows.
     - high
     - The master is no longer diode-connected. mreg (``cells/mreg.spice``) holds the cascode's drain MT at VREF by driving NG, and the master's cascode is at NCAS, so its stack equals an output's at 0.6 V (doc/notes/mreg-loop.md, doc/notes/core-master-top.md). The rhigh segment keeps its size.
     - ``drift``, ``drift_rhigh_spread``, ``drift_rhigh_low_cold`` and ``drift_rhigh_high_hot``; ``headroom`` and ``master_offset``; ``mreg_loop`` (loop bench, Tian's method at NG, at least 55 degrees at both ends of the resistor spread)
   * - Q1
     - Widening the pmirror units at constant length to fit 0.48 V would triple PG's gate capacitance (4.3 to 13 pF) and take the op-amp loop's worst phase margin from 69.8 degrees to 45 to 50 against 55.
     - high
     - The units are 24 by 0.75 um in two fingers, which keeps the gate area of the landed unit, and the op-amp's Miller network was resized to 11.1 pF with 8.8 kohm (doc/notes/pmirror-headroom.md).
     - ``loop`` at every corner and both ends of the resistor spread; ``noise`` and ``noise_high_spread``
   * - Q2
     - With NG (about 22 pF of core gates and filter) driven by mreg alone, a 32-LSB step at rspread 0.8 slews for 80 to 160 ns, and the replica reaches 0.05% only 450 to 560 ns after the step, at the edge of a 500 ns decision.
     - high
     - A cap_cmim from MT to NG, with an rppd in series that damps mreg's return, makes the master a diode for the step (doc/notes/trim-replica-step.md, doc/notes/mreg-loop.md).
     - ``settle`` bench: project row ``trim_settle`` (rspread 0.8, 1 and 1.25 at every corner), the replica's worst error from 450 ns to 1 us after the search's steps from code 64 to 32 and to 96, at most 0.05%
   * - Q3
     - With the DAC adding at the cascode's source, the master's cascode would carry I_R alone while the outputs' carry the whole current, which leaves the master's main drain 12 to 24 mV from the outputs' over the code range.
     - medium-high
     - The DAC adds into MT through PMOS steering switches, whose wells are on VDD, because a well on the cascode drain forward biased a selected bit's dump switch once DONE rose (doc/notes/dac-switch-well.md).
     - ``headroom`` prints ``master_offset_mv``, the master's main drain against the replica's: project row ``master_offset`` (at most 5 mV); ``drift``

A second review of the landed IP read its netlists, logic, benches and model, and its documents as an integrator would, and rows E3 to E8 are its findings. A review of the plan's answer to them found Q4 and Q5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E3
     - The pins CODE[6:0] and DONE were the DAC's switch-gate nets, each driven by one buffer, so a keeper, a pull-down or a tester on a pin could flip DAC bits by up to 64 LSB while DONE is high.
     - medium
     - iface drives the pins from buffers of their own, and the switch gates are internal nets of ``startcal_analog``.
     - ``observe`` bench: each pin forced to the opposite level through 1 kohm after DONE with CLK stopped (project row ``observe_pins``, at most 0.05% at every corner)
   * - E4
     - The run flops reset asynchronously on PGOOD while DONE's input came from them, so a PGOOD fall just before the last edge could latch DONE high on the fallback code, and a new search then ran under DONE.
     - medium
     - PGOOD passes through the synchroniser and acts only synchronously. EN low, gated with the power-on reset, is the only asynchronous clear, and a search starts only while DONE is low.
     - ``logic`` bench, PGOOD sweep (with Q5, project row ``logic_disturbed_done``); ``logic_reset``
   * - E5
     - cal and trim never checked that the transient reached its stop time, and a failed reading kept its old value. A stalled trim transient gave a flat tail and a step of 0, which passes min_step, and cal could print err_pct 0.
     - medium
     - Every deck whose figure comes from a reading checks the last time point and each reading, and prints no figure if either fails.
     - ``tests/test_truncated_bench.py``: copies of trim and cal with the stop time cut print no figure
   * - E6
     - The model's drift term held the set resistor only, not the circuit's own drift (+0.39% at fast_hot in the landed design), its untrimmed-current row compared the sweep it was built from with itself, and a note said that the ratio was kept per code while the code used one ratio at code 64.
     - medium
     - The drift term comes from the model's own analog path held in its after-DONE state and swept from 85 to -40 C at codes 0 and 127, so it holds the circuit's drift as well as the set resistor's, and each part is read at -40, 27 and 85 C. The untrimmed row compares with the whole analog part at DC (``model/decks/whole.sp``), which the model is not built from, and the replica and output ratios are kept per code (doc/notes/model-drift-terms.md, doc/notes/model-output-ratio-by-code.md).
     - ``model`` rows ``model_untrimmed`` and ``model_error_3sigma``; ``model_agreement`` and ``model_code`` against the whole IP's transient calibration inside the model bench; the model's tests
   * - E7
     - The README and the datasheet said that VREF's error cancels. The outputs are VREF / R_ext, so VREF's error at the search, and its drift and noise afterwards, pass 1:1.
     - medium
     - The documents say so, and the datasheet's board section turns VREF's accuracy, temperature coefficient and noise into requirements.
     - ``noise`` prints ``vref_pa_per_nv``; the datasheet's board requirements
   * - E8
     - The results tables held the 384a6aa run of the diode-connected master: supply change 0.11%, against 0.80% in the 09a9d9b run (extracted core).
     - low
     - Both retyped from the 09a9d9b run.
     - ``tools/results_table.py``
   * - Q4
     - The error budget had no ground-drop line.
     - low
     - A ground-drop line of 0.05 mV in the datasheet's error budget. The drawn core's drop is 0.0065 mV.
     - ``core_ground`` (signoff/core.toml), the layout script's ground figure
   * - Q5
     - PGOOD reached the logic two clocks and a deglitch late, so a dip in the search's last 2.5 us left up to 3 LSB decided below 1.0 V under DONE.
     - medium
     - Three guard clocks follow the seventh decision, and DONE rises only if the synchronised PGOOD stayed high through the search and the guard, otherwise the search restarts. DONE rises at clock 29, and cal stops CLK at 36 us.
     - ``logic`` bench: PGOOD falls in 50 ns steps over the last four clock periods and the guard, no run ends with DONE high on a disturbed code (project row ``logic_disturbed_done``); ``brownout`` dip to 1.0 V over the search's last decisions at slow_cold (project rows ``brownout_search_done``, ``brownout_search_code`` and ``brownout_search_pgood``)
