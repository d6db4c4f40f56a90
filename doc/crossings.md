# Crossing corners

`make crossings` runs `signoff run crossings/crossings.toml` outside CI: the whole calibration with its noise, compliance and supply benches, and each block's shortest bench, at the four crossings that the specification's ranges allow, against the specification's limits. Every bench that holds the core simulates the netlist extracted from the GDS that `make layout` draws in the same run. The other blocks are schematics (hand-written transistor netlists).

| Crossing | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_passives_bcs | ss | 1.08 V | -40 C | bcs |
| ff_passives_wcs | ff | 1.32 V | 85 C | wcs |

## Last run

`make crossings` of 2026-12-25 on commit 603eeb5, 565 s on 8 cores: SIGNOFF PASS, 14 of 14 rows met.

| Row | Limit | Worst | Unit | Where | Least | Greatest |
|---|---|---|---|---|---|---|
| calibrated_current | at most 3 | 0.1869 | % | ff_passives_wcs | 0.06637 | 0.1869 |
| startup (outputs within 1% 50 us after enable) | at most 1 | 0.00036 | % | ss_cold_high | 0 | 0.00036 |
| noise (100 kHz, code frozen) | at most 15 | 12.44 | pA/rtHz | ff_passives_wcs | 9.101 | 12.44 |
| compliance (0.4 to 0.9 V) | at most 2 | 0.9031 | % | ff_hot_low | 0.5307 | 0.9031 |
| supply (1.08 to 1.32 V, code frozen) | at most 1 | 0.1070 | % | ss_cold_high | 0.04726 | 0.1070 |
| replica_match | at most 0.2 | 0.00318 | % | ff_hot_low | 0.00076 | 0.00318 |
| fold_loop (phase margin) | at least 55 | 67.19 | deg | ss_passives_bcs | 67.19 | 72.54 |
| loop (phase margin, rspread 0.8 and 1.25) | at least 55 | 67.34 | deg | ff_hot_low rspread=1.25 | 67.34 | 97.89 |
| bias_startup (tramp 0, 1 us, 1 ms) | at most 10 | 1.090 | us | ss_passives_bcs tramp=0 | 0 | 1.090 |
| startup_dead_state | at most 10 | 2.715 | us | ff_passives_wcs | 1.568 | 2.715 |
| trim_step | at most 0.6 | 0.5440 | % | ss_cold_high | 0.5331 | 0.5440 |
| trim_monotonic (smallest step, signed) | at least 0 | 0.3179 | % | ff_hot_low | 0.3179 | 0.3216 |
| comparator_mean_offset (nominal device) | -0.5 to 0.5 | -0.0125 | mV | ss_cold_high | -0.0125 | 0.0125 |
| gate_leakage | at most 0.2 | 0.00211 | % | ff_passives_wcs | 0.00015 | 0.00211 |

The calibration at each crossing, from the same run:

| Crossing | Code | Error (%) | Supply current (uA) | Change across DONE (%) | Replica drain at the last decision (V) |
|---|---|---|---|---|---|
| ss_cold_high | 71 | 0.0727 | 256.9 | 0.0070 | 0.5995 |
| ff_hot_low | 28 | 0.1318 | 286.1 | 0.0396 | 0.6004 |
| ss_passives_bcs | 25 | 0.0664 | 283.5 | 0.0007 | 0.5997 |
| ff_passives_wcs | 76 | 0.1869 | 258.8 | 0.0565 | 0.5996 |

The DC trim search of the noise bench found the calibration's code at all four crossings. Compliance is worst at ff_hot_low (0.90%, against 0.53% at the specification's slow_cold corner), because the outputs' cascodes leave saturation below 0.53 V there (doc/notes/compliance-ff-hot.md).

## What the run showed on the way

- The first run with the extracted core stopped cal, compliance and supply at ss_cold_high with "Timestep too small" on a clock edge, and the replica bench at ss_passives_bcs as its supply fell towards the pgood trip. These benches now limit the step to 20 ns (doc/notes/crossing-calibration-step.md).
- The same run printed a noise figure at ss_cold_high at code 80 instead of 71, because one operating point of the DC trim search failed. The trim search now reaches each trial by a sweep of the supply from zero (doc/notes/trim-search-operating-point.md).
- Notes of the last run, not failures: in the noise bench at ss_cold_high and the leakage bench at ss_passives_bcs, the first point of one supply sweep (0 V supply) converged only by ngspice's transient fallback, after gmin and source stepping failed; signoff prints this as a note. The later points of each sweep start from that point, and the noise bench found the calibration's code there. Giving every node 1 pS to ground (`rshunt=1e12`) did not remove the fallback and brought it to slow_cold as well, so it was not kept.

The mismatch samples and the 1 ms supply ramp were not run at the crossings.
