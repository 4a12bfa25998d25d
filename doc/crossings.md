# The filter at the crossings of its ranges

## Design

The filter is specified from 3.0 to 3.6 V and from -40 to 85 C with any MOS, resistor and capacitor corner. The sign-off corners pair slow transistors with the low supply, the cold and the worst-case passives (ss_cold), and fast transistors with the high supply, the heat and the best-case passives (ff_hot). The architecture's section "Margin at every operating point" names five more crossings, each where one row binds, and its section "Second cutoff" a sixth, the level shifter's hard case. We run every testbench that a locked row uses, and the clock path's, at each of them.

| Crossing | MOS | Supply | Temperature | res, cap, hbt | vdd_core | Binds |
|---|---|---|---|---|---|---|
| ss_cold_bcs | ss | 3.0 V | -40 C | bcs | 1.08 V | clock gap |
| ss_hot_bcs | ss | 3.0 V | 85 C | bcs | 1.08 V | noise |
| ff_hot_low_vdd | ff | 3.0 V | 85 C | bcs | 1.32 V | headroom, leakage |
| ff_hot_wcs | ff | 3.6 V | 85 C | wcs | 1.32 V | settling with the largest capacitors |
| tt_hot_bcs | tt | 3.3 V | 85 C | bcs | 1.2 V | noise |
| ss_cold_high_vdd | ss | 3.6 V | -40 C | wcs | 1.08 V | the level shifter's weakest pull-down against its strongest load |

The configuration is crossings/crossings.toml. It is kept outside signoff/, so CI never runs it, and it does not include the locked limits, because included corners add up and tt, ss_cold and ff_hot would then run again. It has the same kind, kit, cells and SPICE options as the filter's configuration, with the array, the OTA and the transmission gate extracted from their layouts. vdd_core feeds the divider's output bridge and the level shifter in every whole-filter testbench, and the divider's standard cells in the clock path testbench.

Every bar lies 15% inside the limit of the row that it follows, 5 dB for a row in dB against a bound of tens of dB and 10 deg for a phase margin. The THD bar is -90 dB and the power bar 0.2 mW, against the specification's -60 dB and 0.5 mW. The shortest phases keep the filter's own 45 us bar, and the pulse count the RTL's 24. The trim and trim_steps testbenches are left out, because their rows are specified at 3.3 V and 27 C with mismatch samples at typical. passband_tt is a typical-corner row and is left out too. The div-2 response, the logic testbench and the flow are left out as well: the first has its rows at tt and ff_hot (the architecture's section "Second cutoff"), and the other two see no analog corner. Every other testbench of the filter runs: response, thd, model, stability, startup, power, clocks and clockpath, and the block testbenches tgate, trim_cell and levelshift.

## Run

The results below come from `make crossings JOBS=4` (`signoff run crossings/crossings.toml -j 4`), run from the project's root on 2026-12-25 from 14:54 to 15:51 UTC on commit 913d54c. Every whole-filter, stability and model testbench there simulates the extracted OTA and transmission gate, with KLU in the whole-filter decks (doc/notes/extracted-ota-solver.md). The circuit and the testbenches are those of the clean-clone CI run that the README names. The verdict was SIGNOFF PASS, with every row inside its bar at every crossing (30 of 30 items). build/signoff/crossings/report.json lists every testbench and netlist that the run read.

The run made 66 runs in 57.4 min of wall time, at most four at a time, while `make drift` and `make longruns` took the other four cores. Each run's span, from the first to the last file in its folder, added up by testbench over the six crossings, is 219 core-minutes in all, against 142 in the run on 6493f57 before the OTA was drawn:

| Testbench | Span of one run | All six |
|---|---|---|
| thd | 643 to 785 s | 69.4 min |
| response | 598 to 653 s | 62.1 min |
| model | 256 to 480 s | 32.3 min |
| clockpath | 222 to 269 s | 23.8 min |
| power | 184 to 231 s | 20.4 min |
| trim_cell | 45 to 59 s | 5.2 min |
| stability, startup, clocks, tgate, levelshift | 0 to 65 s | 6.1 min |

## Results

Each entry is the worst value at that crossing. The stability rows (pm_ota1 to pm_ota3, ota_operating_point, stability_true_op) come from `signoff sim crossings/crossings.toml stability` on commit 74b6858, whose stability testbench adds 1 pS from every node to ground and 1000 Newton iterations a step, because the operating point at the sign-off's tt corner found no solution without them. Before that change the same crossings gave phase margins within 0.1 deg of these. The phase margins are the worse of the two phases, startup_time is the fast ramp (the slow ramp gives 0 us everywhere), and the clock figures agree within 0.3 ns between the two edges.

| Row | Bar | ss_cold_bcs | ss_hot_bcs | ff_hot_low_vdd | ff_hot_wcs | tt_hot_bcs | ss_cold_high_vdd |
|---|---|---|---|---|---|---|---|
| gain_1k | within 0.425 dB | 0.022 | 0.023 | 0.022 | 0.030 | 0.022 | 0.030 |
| atten_2k5 | at least 30 dB | 31.72 | 31.70 | 31.72 | 31.55 | 31.72 | 31.56 |
| atten_3k5 | at least 30 dB | 37.98 | 37.99 | 37.99 | 38.01 | 37.98 | 38.00 |
| atten_4k5 | at least 30 dB | 33.85 | 33.85 | 33.86 | 33.84 | 33.86 | 33.83 |
| thd | at most -90 dB | -94.62 | -98.11 | -98.34 | -98.42 | -99.96 | -97.21 |
| noise | at most 127.5 uV | 96.13 | 120.66 | 119.92 | 107.43 | 120.34 | 86.33 |
| model_agreement | within 0.255 dB | -0.024 | -0.025 | -0.023 | -0.032 | -0.024 | -0.032 |
| ripple | at most 0.425 dB | 0.389 | 0.389 | 0.389 | 0.389 | 0.389 | 0.389 |
| noise_estimate_agreement | within 4.25% | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| error_gain_agreement | within 0.425 dB | 0.093 | 0.106 | 0.099 | 0.103 | 0.093 | 0.102 |
| pm_ota1 | at least 65 deg | 83.2 | 79.9 | 80.8 | 83.8 | 80.6 | 85.6 |
| pm_ota2 | at least 65 deg | 78.8 | 75.3 | 76.2 | 79.4 | 76.0 | 81.9 |
| pm_ota3 | at least 65 deg | 83.9 | 80.9 | 81.7 | 84.3 | 81.5 | 85.9 |
| ota_operating_point | within 42.5 mV | -0.002 | -0.002 | -0.001 | 0.001 | -0.001 | -0.000 |
| stability_true_op | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| startup_current | at least 0.575 uA | 0.995 | 1.318 | 1.292 | 1.010 | 1.322 | 0.777 |
| startup_time | at most 85 us | 0.27 | 0.39 | 0.33 | 0.22 | 0.29 | 0.19 |
| power | at most 0.2 mW | 0.099 | 0.125 | 0.124 | 0.125 | 0.141 | 0.103 |
| clock_gap | 115 to 425 ns | 199.7 | 313.2 | 264.8 | 254.1 | 261.4 | 189.9 |
| clock_lead | 23 to 85 ns | 43.8 to 44.0 | 67.7 to 67.9 | 59.0 to 59.1 | 52.7 to 52.8 | 56.7 to 56.9 | 38.8 to 38.9 |
| switch_time_constant | at most 170 ns | 73.0 | 86.0 | 56.1 | 43.2 | 59.4 | 53.0 |
| levelshift_delay_rise | at most 170 ns | 59.4 | 87.3 | 77.9 | 64.4 | 74.0 | 48.8 |
| levelshift_delay_fall | at most 170 ns | 48.6 | 59.8 | 48.4 | 40.8 | 48.1 | 42.9 |
| levelshift_duty | within 85 ns | -10.8 | -27.5 | -29.5 | -23.6 | -25.9 | -5.9 |
| levelshift_rise | 3.45 to 25.5 ns | 11.9 | 18.6 | 18.0 | 15.9 | 17.1 | 10.7 |
| levelshift_fall | 3.45 to 25.5 ns | 8.2 | 13.6 | 13.4 | 12.1 | 12.8 | 7.3 |
| levelshift_static | at most 850 pA | 0.02 | 6.9 | 66.0 | 126.6 | 21.8 | 0.03 |
| clock_path_p1 | at least 45 us | 49.72 | 49.55 | 49.61 | 49.64 | 49.62 | 49.74 |
| clock_path_p2 | at least 45 us | 49.69 | 49.53 | 49.61 | 49.64 | 49.61 | 49.71 |
| clock_path_pulses | 24 | 24 | 24 | 24 | 24 | 24 | 24 |
| trim_lsb | reported | 5.21 fC | 5.19 fC | 5.19 fC | 7.52 fC | 5.72 fC | 7.53 fC |

The nearest approach to a bar is the noise at ss_hot_bcs, 120.66 uV against 127.5 uV (5.4% inside). The THD at ss_cold_bcs comes next, 4.6 dB inside -90 dB, where the schematic OTA gave -92.60 dB.

## Notes

- A first run on the working tree of commit ed5007b, with the OTA for margin but before its fast-start bypass and the clock generator's change, failed two bars: THD -81.3 dB at ff_hot_wcs and a lead of 94.5 ns at ss_hot_bcs. Their causes and fixes are in doc/notes/ota-noise-margin.md (start-up through the 10 Mohm filter) and doc/notes/clockgen-delay-sizing.md (lead capacitors). Its other rows met their bars, with the noise at 96.2 to 120.8 uV.
- The run on commit 2d59e11, the last before the clock path, passed every bar at the first five crossings. Its nearest approach was the THD at ss_cold_bcs, -90.69 dB.
- The run on commit 62f7613, with the clock path, failed the THD bar at ss_cold_high_vdd (-89.30 dB) and ss_cold_bcs (-89.51 dB), and the clock path testbench stopped at tt_hot_bcs with a time step too small. The distortion window now starts after 6 ms (doc/notes/thd-settling.md), and the clock path testbench has 20 fF on every node (doc/notes/clockpath-timestep.md).
- The run on commit 24d35f2, with the divider's RTL in Icarus and the filter's clock from 350 us, also passed every bar (SIGNOFF PASS, 189 core-minutes while it shared the machine with a clean-clone CI run). Its THD ran from -91.92 dB (ss_cold_bcs) to -99.88 dB. Every other row agreed with this run within 0.01 dB, 0.01 uV and 0.1 deg, and the clock, level shifter and clock path rows exactly.
- The run on commit 6493f57, the last with the OTA and the transmission gate on their schematics, passed every bar (SIGNOFF PASS, 142 core-minutes). Its nearest approach was the THD at ss_cold_bcs, -92.60 dB, and its noise was 96.04 to 120.60 uV.
- The trim and trim_steps rows are not run at the crossings, for the reason given under Design.
