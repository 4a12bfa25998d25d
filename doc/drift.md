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

The OTA, the switches, the clock generator, the bias, the level shifter and the trim cell are simulated from their schematics, with 10 fF of wiring on every node. The capacitor array is the extracted layout (Magic, capacitance only), and the divider runs as RTL through d_cosim and Verilator. Once the OTA and the switches are drawn, their extracted views will replace the schematics here, and the run must be repeated.

## Run

The results below come from `make drift JOBS=2` on commit 4a4a3fb, run on 2026-12-25 from 14:11 to 14:45 UTC. The verdict was SIGNOFF PASS, with both rows measured on all three samples. Samples 1 and 2 ran side by side, then sample 3. The run took 33.6 min of wall time and 3,019 s of CPU time (user and system, from /usr/bin/time). Each sample's session simulated 33 ms (8 ms of trim and five runs of 5 ms), and its span from the first to the last file in its folder was 919, 998 and 1,094 s. No run stopped, and no operating point needed the transient fallback.

## Results

Offsets in mV. The trim column is the production trim's own trimmed window, at 27 C.

| Sample | Untrimmed | Code | Trim | -40 C | 0 C | 27 C | 55 C | 85 C | Span | Largest |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.438 | 0 | 0.441 | 0.378 | 0.422 | 0.439 | 0.462 | 0.480 | 0.103 | 0.480 |
| 2 | 2.070 | -1 | 0.448 | 0.508 | 0.482 | 0.449 | 0.460 | 0.424 | 0.084 | 0.508 |
| 3 | -1.519 | 1 | 0.119 | 0.025 | 0.069 | 0.111 | 0.125 | 0.150 | 0.126 | 0.150 |

The trimmed offset stays within 0.51 mV of zero at every temperature, against the limit of 3 mV, and moves by at most 0.126 mV from -40 to 85 C. The drift is small beside the LSB of 1.638 mV. The 27 C reruns agree with the trim's own window within 0.008 mV, which shows that the reruns kept each sample.

Mean supply current in uA:

| Sample | -40 C | 0 C | 27 C | 55 C | 85 C |
|---|---|---|---|---|---|
| 1 | 27.91 | 29.72 | 31.19 | 32.86 | 34.79 |
| 2 | 28.71 | 30.53 | 32.00 | 33.67 | 35.59 |
| 3 | 33.63 | 35.28 | 36.65 | 38.23 | 40.06 |

The current rises by 19 to 25% from -40 to 85 C on every sample, so each run took its own temperature.

Three samples show the trend of each sample, not the spread of the drift. Their codes are 0 and one LSB either way, so the run says nothing yet about the drift at codes far from zero.
