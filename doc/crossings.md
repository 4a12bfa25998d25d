# The filter at the crossings of its ranges

## Design

The filter is specified from 3.0 to 3.6 V and from -40 to 85 C with any MOS, resistor and capacitor corner. The sign-off corners pair slow transistors with the low supply, the cold and the worst-case passives (ss_cold), and fast transistors with the high supply, the heat and the best-case passives (ff_hot). The architecture's section "Margin at every operating point" names five more crossings, each where one row binds, and we run every testbench that a locked row uses at each of them.

| Crossing | MOS | Supply | Temperature | res, cap, hbt | vdd_core | Binds |
|---|---|---|---|---|---|---|
| ss_cold_bcs | ss | 3.0 V | -40 C | bcs | 1.08 V | clock gap |
| ss_hot_bcs | ss | 3.0 V | 85 C | bcs | 1.08 V | noise |
| ff_hot_low_vdd | ff | 3.0 V | 85 C | bcs | 1.32 V | headroom, leakage |
| ff_hot_wcs | ff | 3.6 V | 85 C | wcs | 1.32 V | settling with the largest capacitors |
| tt_hot_bcs | tt | 3.3 V | 85 C | bcs | 1.2 V | noise |

The configuration is crossings/crossings.toml. It is kept outside signoff/, so CI never runs it, and it does not include the locked limits, because included corners add up and tt, ss_cold and ff_hot would then run again. It has the same kind, kit, cells, SPICE options and extracted array as the filter's configuration. vdd_core is carried for the logic of the second cutoff, which is not built yet, so no testbench reads it.

Every bar lies 15% inside the limit of the row that it follows, 5 dB for a row in dB against a bound of tens of dB and 10 deg for a phase margin. The THD bar is -90 dB and the power bar 0.2 mW, against the specification's -60 dB and 0.5 mW. The trim and trim_steps testbenches are left out, because their rows are specified at 3.3 V and 27 C with mismatch samples at typical. passband_tt is a typical-corner row and is left out too. Every other testbench of the filter runs: response, thd, model, stability, startup, power and clocks, and the block testbenches tgate and trim_cell.

## Run

The results below come from `make crossings JOBS=7` (`signoff run crossings/crossings.toml -j 7`) on commit 2d59e11, run from the project's root on 2026-12-25 at 06:00 UTC. The array is the extracted layout of that commit. The verdict was SIGNOFF PASS, with every row inside its bar at every crossing. build/signoff/crossings/report.json lists every testbench and netlist that the run read.

The run made 45 runs, at most seven at a time, in 10.9 min of wall time and 4,364 s of CPU time (user and system, from /usr/bin/time), 73 core-minutes. Each run's span, from the first to the last file in its folder, added up by testbench over the five crossings:

| Testbench | Span of one run | All five |
|---|---|---|
| response | 264 to 341 s | 23.7 min |
| thd | 251 to 345 s | 23.4 min |
| model | 120 to 150 s | 10.8 min |
| power | 98 to 134 s | 9.1 min |
| trim_cell | 45 to 55 s | 4.2 min |
| stability, startup, clocks, tgate | 0 to 10 s | 1.6 min |

## Results

Each entry is the worst value at that crossing. The phase margins are the worse of the two phases, startup_time is the fast ramp (the slow ramp gives 0 us everywhere), and the clock figures agree within 0.2 ns between the two edges.

| Row | Bar | ss_cold_bcs | ss_hot_bcs | ff_hot_low_vdd | ff_hot_wcs | tt_hot_bcs |
|---|---|---|---|---|---|---|
| gain_1k | within 0.425 dB | 0.022 | 0.023 | 0.022 | 0.030 | 0.022 |
| atten_2k5 | at least 30 dB | 31.73 | 31.71 | 31.73 | 31.56 | 31.73 |
| atten_3k5 | at least 30 dB | 37.99 | 37.99 | 37.99 | 38.02 | 37.99 |
| atten_4k5 | at least 30 dB | 33.86 | 33.86 | 33.86 | 33.84 | 33.86 |
| thd | at most -90 dB | -90.69 | -95.81 | -97.79 | -96.33 | -93.97 |
| noise | at most 127.5 uV | 96.04 | 120.60 | 119.87 | 107.37 | 120.28 |
| model_agreement | within 0.255 dB | -0.023 | -0.025 | -0.023 | -0.032 | -0.024 |
| ripple | at most 0.425 dB | 0.389 | 0.389 | 0.389 | 0.389 | 0.389 |
| noise_estimate_agreement | within 4.25% | 0.02 | 0.01 | 0.01 | 0.01 | 0.01 |
| error_gain_agreement | within 0.425 dB | 0.091 | 0.094 | 0.098 | 0.097 | 0.093 |
| pm_ota1 | at least 65 deg | 83.6 | 80.3 | 81.2 | 84.1 | 81.0 |
| pm_ota2 | at least 65 deg | 79.2 | 75.7 | 76.6 | 79.7 | 76.4 |
| pm_ota3 | at least 65 deg | 84.3 | 81.3 | 82.1 | 84.6 | 81.9 |
| ota_operating_point | within 42.5 mV | -0.003 | -0.003 | -0.002 | -0.002 | -0.002 |
| stability_true_op | 1 | 1 | 1 | 1 | 1 | 1 |
| startup_current | at least 0.575 uA | 0.995 | 1.318 | 1.292 | 1.010 | 1.322 |
| startup_time | at most 85 us | 0.25 | 0.39 | 0.32 | 0.24 | 0.29 |
| power | at most 0.2 mW | 0.100 | 0.125 | 0.124 | 0.125 | 0.141 |
| clock_gap | 115 to 425 ns | 199.5 | 312.9 | 264.5 | 254.0 | 261.2 |
| clock_lead | 23 to 85 ns | 43.9 to 44.0 | 67.8 to 68.0 | 59.2 to 59.3 | 52.7 to 52.9 | 56.7 to 57.0 |
| switch_time_constant | at most 170 ns | 73.0 | 86.0 | 56.1 | 43.2 | 59.4 |
| trim_lsb | reported | 5.22 fC | 5.19 fC | 5.20 fC | 7.52 fC | 5.72 fC |

The nearest approach to a bar is the THD at ss_cold_bcs, 0.7 dB inside -90 dB and 30.7 dB inside the specification's -60 dB. It is a true second harmonic at -92.1 dBc, with every other bin of the output samples' spectrum at -101 dBc or lower. The noise comes next, 5.4% inside its bar at ss_hot_bcs.

### Figures that no row judges

| Testbench | Figure | ss_cold_bcs | ss_hot_bcs | ff_hot_low_vdd | ff_hot_wcs | tt_hot_bcs |
|---|---|---|---|---|---|---|
| model | noise_ktc_uvrms | 71.76 | 88.92 | 88.93 | 80.40 | 88.92 |
| model | noise_ota_uvrms | 63.80 | 81.44 | 80.36 | 71.14 | 80.98 |
| model | summing-node strays, fF | 414 to 548 | 423 to 557 | 426 to 560 | 408 to 552 | 415 to 550 |
| stability | ugf, kHz, over the OTAs and phases | 67.8 to 131.9 | 64.9 to 124.4 | 67.1 to 129.2 | 47.2 to 91.6 | 67.1 to 128.9 |
| clocks | start_error_v | 3.6e-10 | 3.0e-8 | 3.9e-7 | 8.4e-7 | 1.1e-7 |
| clocks | phase1_us, phase2_us | 49.77, 49.72 | 49.63, 49.56 | 49.69, 49.63 | 49.70, 49.65 | 49.69, 49.63 |
| clocks | clock_idd_ua | 0.157 | 0.167 | 0.183 | 0.272 | 0.200 |

- kT/C and the OTAs add in power. kT/C is 88.9 uV at 85 C with bcs capacitors, as planned, and 80.4 uV with wcs.
- The island strays stay inside the model's bound of 1 pF at every crossing.
- ugf is the crossover of the loop gain. The lowest, 47.2 kHz at ff_hot_wcs, is a closed-loop time constant of 3.4 us, so a 49 us phase holds 14 time constants.

## Notes

- A first run on the working tree of commit ed5007b, with the OTA for margin but before its fast-start bypass and the clock generator's change, failed two bars: THD -81.3 dB at ff_hot_wcs and a lead of 94.5 ns at ss_hot_bcs. Their causes and fixes are in doc/notes/ota-noise-margin.md (start-up through the 10 Mohm filter) and doc/notes/clockgen-delay-sizing.md (lead capacitors). Its other rows met their bars, with the noise at 96.2 to 120.8 uV.
- The trim and trim_steps rows are not run at the crossings, for the reason given under Design.
