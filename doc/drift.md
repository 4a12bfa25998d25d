# Offset drift after a trim at 27 C

## Design

The production trim sets the code once, at 3.3 V and 27 C, and the specification's offset limit of 3 mV holds over the whole temperature range. The drift testbench checks the trimmed offset from -40 to 85 C on mismatch samples. It is the trim testbench run with `--drift` (`python3 -m haiku_ladder.trimbench --drift`), so each sample is one ngspice session and the trim itself is the trim testbench's, with the same deck, windows and code search.

In each session:
- The production trim runs as in the trim testbench. The filter settles 4 ms at code 0, the code is chosen from the mean of out - agnd over 4.049 to 4.949 ms, and the same transient continues to 8 ms at that code.
- The filter then runs again from power-up at -40, 0, 27, 55 and 85 C, with the chosen code. The bits stay at code 0 through the supply ramp and take the code 25 us after power-up, in phase 2 before the first clock edge. Each run settles 4 ms and its offset is the mean of out - agnd at the same ten instants, 4.049 to 4.949 ms.
- Each run also prints the mean current from vdd over 4 to 5 ms (ten whole clock periods), which follows the bias current and shows that the run took its temperature.

Each rerun loads the trim's deck again as a new circuit (`remcirc` and `source`), with its own copy of the divider's Verilator library, and sets the temperature with `option temp` after the load. A rerun after `reset` kept the divider's state from the trim and stopped at -40 C (doc/notes/drift-divider-state.md). The mismatch is drawn again from the sample's seed, so every run of a session sees the same sample, and the 27 C rerun repeats the trimmed offset of the trim itself.

| Figure | Meaning |
|---|---|
| offset_untrimmed_mv, trim_code, offset_mv | the production trim, as in the trim testbench |
| drift_offset_T_mv | offset of the rerun at T (m40, 0, 27, 55, 85) |
| drift_supply_T_ua | mean supply current of that rerun |
| drift_max_abs_mv | largest magnitude of the five offsets |
| drift_span_mv | largest minus smallest of the five offsets |

The configuration is drift/drift.toml, which `make drift` runs with `signoff run drift/drift.toml -j $(JOBS)`. It is kept outside signoff/, so CI does not run it. It has the filter configuration's kind, cells, extracted array and SPICE options, and one corner, tt at 3.3 V and 27 C with vdd_core at 1.2 V. Its rows take three mismatch samples:

| Row | Figure | Limit |
|---|---|---|
| drift_max_abs | drift.drift_max_abs_mv | at most 3 mV |
| drift_span | drift.drift_span_mv | reported |

The OTA, the transmission gates and the capacitor array are their extracted layouts (Magic, capacitance only), and the clock generator, the bias, the level shifter and the trim cell are schematics, with 10 fF from every node to ground as a numerical aid. The divider runs as RTL through d_cosim and Verilator, and the whole-filter deck uses KLU (doc/notes/extracted-ota-solver.md).

## Run

The results below come from `make drift JOBS=2` on commit 913d54c, run on 2026-12-25 from 14:54 to 15:41 UTC beside `make crossings` and `make longruns`, so eight runs shared the 8 cores. The verdict was SIGNOFF PASS, with both rows measured on all three samples. Samples 1 and 2 ran side by side, then sample 3. The run took 47.0 min of wall time. Each sample's session simulated 33 ms (8 ms of trim and five runs of 5 ms), and its span from the first to the last file in its folder was 1,575, 1,396 and 1,424 s, 73 core-minutes in all. No run stopped, and no operating point needed the transient fallback.

## Results

Offsets in mV. The trim column is the production trim's own trimmed window, at 27 C.

| Sample | Untrimmed | Code | Trim | -40 C | 0 C | 27 C | 55 C | 85 C | Span | Largest |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -2.746 | 2 | 0.537 | -2.432 | 0.535 | 0.534 | 0.528 | 0.525 | 2.967 | 2.432 |
| 2 | 0.188 | 0 | 0.191 | -2.796 | 0.174 | 0.189 | 0.185 | 0.205 | 3.001 | 2.796 |
| 3 | 1.080 | -1 | -0.542 | -0.567 | -0.563 | -0.543 | -0.536 | -0.517 | 0.050 | 0.567 |

From 0 to 85 C the trimmed offset moves by at most 0.05 mV on every sample, against an LSB of 1.638 mV. The 27 C reruns agree with the trim's own window within 0.003 mV, which shows that the reruns kept each sample.

The -40 C column is wrong. This run took KLU at every temperature, and below 0 C KLU's solution of the whole filter carries about 50 pA through the 10 Mohm bias filter of each OTA, which no current can take in the circuit (doc/notes/drift-cold-step.md). The same -40 C reruns with the default solver, from each sample's own deck, header and code (the mean of out - agnd over 4 to 4.5 ms, not the testbench's ten instants):

| Sample | -40 C, KLU (above) | -40 C, default solver |
|---|---|---|
| 1 | -2.432 | 0.483 |
| 2 | -2.796 | 0.123 |
| 3 | -0.567 | -0.597 |

With these, the trimmed offset stays within 0.60 mV of zero from -40 to 85 C on all three samples, and moves by at most 0.08 mV over the range. The drift testbench now takes the default solver for its -40 C rerun (commit 82b77fd), but `make drift` has not run again since, so these three figures come from the reruns by hand and not from a sign-off run. The same check at 27 C on sample 1 gave 0.497 mV with KLU and 0.502 mV with the default solver.

Mean supply current in uA:

| Sample | -40 C | 0 C | 27 C | 55 C | 85 C |
|---|---|---|---|---|---|
| 1 | 27.63 | 29.57 | 31.04 | 32.71 | 34.64 |
| 2 | 28.84 | 30.79 | 32.25 | 33.91 | 35.82 |
| 3 | 33.37 | 35.03 | 36.40 | 37.99 | 39.82 |

The current rises by 19 to 25% from -40 to 85 C on every sample, so each run took its own temperature.

Three samples show the trend of each sample, not the spread of the drift. Their codes are 0 and one LSB either way, so the run says nothing yet about the drift at codes far from zero.

The run before the OTA and the switches were drawn, on commit 4a4a3fb with their schematics, the default solver and other mismatch draws, kept the trimmed offset within 0.51 mV from -40 to 85 C on its three samples and showed no step at -40 C (spans 0.103, 0.084 and 0.126 mV).
