# Block benches at the crossings of the specification's ranges

## Design

The filter is specified from 3.0 to 3.6 V and from -40 to 85 C. The sign-off corners pair slow transistors with the low supply, the cold and worst-case passives (ss_cold), and fast transistors with the high supply, the heat and best-case passives (ff_hot). We also run the shortest testbench of each block at four crossings that these two corners leave out.

| Crossing | MOS | Supply | Temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_3v0_cold | ss | 3.0 V | -40 C | typical |
| ff_3v0_hot | ff | 3.0 V | 85 C | typical |
| ss_bcs_cold | ss | 3.0 V | -40 C | bcs |
| ff_wcs_hot | ff | 3.6 V | 85 C | wcs |

The configuration is crossings/crossings.toml. It is kept outside signoff/, so CI never runs it, and it does not include the locked limits, because included corners add up and tt, ss_cold and ff_hot would then run again with the crossings. It has the same kind, kit, cells, schematic netlists and SPICE options as the filter's configuration. `signoff validate` asked for no typical corner, since a configuration of kind models is not checked for its corners.

| Block | Testbench | Runs |
|---|---|---|
| ota | stability | both phases, three integrators |
| bias | startup | 1 us and 1 ms supply ramps |
| clockgen | clocks | 204 us with the switch load |
| tgate | tgate | DC sweep, operating point, one gate edge |
| trim | trim_cell | 330 us, eight codes |
| lowpass | power | 5 ms, the whole filter |

Each row takes exactly the limits of the row that it follows. The rows pm_ota1, pm_ota2, pm_ota3, startup_current, startup_time and power follow the specification's rows of the same names, and ota_operating_point, stability_true_op, clock_gap and clock_lead follow the project's rows. The specification states power at 3.3 V and 27 C only, and its 0.5 mW is held here at every crossing.

Two rows come from the Architecture of the third-order elliptic SC lowpass:
- switch_time_constant holds tau_ns of the tgate testbench under the 0.2 us switch time constant of the settling budget (Budgets).
- trim_lsb reports lsb_fc of the trim_cell testbench and gates nothing. The architecture gives the LSB only as a nominal of about 6.4 fC at 3.3 V (Offset trim), with no tolerance, and the charge moves with vdd and with the capacitor corner. The output step is a ratio of cap_cmim capacitors, so the capacitor corner does not move it to first order.

The other figures of the tgate and trim_cell testbenches have no number in the architecture, so no row judges them.

## Run

The results below come from `signoff run crossings/crossings.toml -j 2`, run from the project's root on 2026-12-24 at 17:50 UTC on the schematic netlists of the working tree. The array was not drawn yet, so it carried estimated plate and wire loads. The crossings have not been run again on the extracted array. The verdict was SIGNOFF PASS, with every row met at every crossing. build/signoff/crossings/report.json lists the SHA-256 of every testbench and netlist that the run read.

The run made 24 ngspice runs, at most two at a time. It took 6.1 min of wall time and 725 s of CPU time (user and system, from /usr/bin/time). Each power run took 94 to 140 s, each trim_cell run 42 to 50 s, each clocks run 8 to 16 s, and every other run under 8 s.

## Results

Each entry is the worst value at that crossing. The phase margins are the worse of the two phases, startup_time is the fast ramp (the slow ramp gives 0 us everywhere), and the clock figures agree within 0.1 ns between the two edges.

| Row | Figure | Limit | ss_3v0_cold | ff_3v0_hot | ss_bcs_cold | ff_wcs_hot | Status |
|---|---|---|---|---|---|---|---|
| pm_ota1 | stability.pm1_deg | at least 55 deg | 87.3 | 86.0 | 86.6 | 86.7 | met |
| pm_ota2 | stability.pm2_deg | at least 55 deg | 84.5 | 82.1 | 83.0 | 83.8 | met |
| pm_ota3 | stability.pm3_deg | at least 55 deg | 82.5 | 80.7 | 81.6 | 81.6 | met |
| ota_operating_point | stability.op_offset_mv | within 50 mV | -0.0062 | -0.0048 | -0.0066 | -0.0038 | met |
| stability_true_op | stability.op_true | 1 | 1 | 1 | 1 | 1 | met |
| startup_current | startup.iref_ua | at least 0.5 uA | 0.856 | 1.118 | 0.995 | 1.010 | met |
| startup_time | startup.time_us | at most 100 us | 0.32 | 0.36 | 0.28 | 0.27 | met |
| clock_gap | clocks.gap_ns | 100 to 500 ns | 211.5 | 279.7 | 196.5 | 250.1 | met |
| clock_lead | clocks.lead_ns | 20 to 100 ns | 51.5 | 65.8 | 47.6 | 56.8 | met |
| switch_time_constant | tgate.tau_ns | at most 200 ns | 73.0 | 56.1 | 73.0 | 43.2 | met |
| power | power.supply_mw | at most 0.5 mW | 0.0779 | 0.1013 | 0.0902 | 0.1115 | met |
| trim_lsb | trim_cell.lsb_fc | reported | 5.76 | 5.73 | 5.22 | 7.52 | reported |

The nearest approach to a limit is the gap of 196.5 ns at ss_bcs_cold, where the best-case MIM shortens the delay capacitors of the clock generator. Every phase margin keeps more than 25 deg in hand.

### Figures that no row judges

| Testbench | Figure | ss_3v0_cold | ff_3v0_hot | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|
| stability | ugf_khz, over the OTAs and phases | 135 to 269 | 136 to 269 | 165 to 327 | 118 to 234 |
| stability | loop_gain_100_db | 62.6 to 68.7 | 62.7 to 68.8 | 64.4 to 70.4 | 61.4 to 67.5 |
| clocks | start_error_v | 4e-10 | 9.3e-6 | 4e-10 | 9.6e-6 |
| clocks | first_gap_ns | 222.6 | 294.3 | 207.5 | 262.0 |
| clocks | leadb_ns | 44.6 | 55.8 | 40.7 | 48.5 |
| clocks | phase1_us, phase2_us | 49.76, 49.71 | 49.68, 49.61 | 49.77, 49.73 | 49.71, 49.66 |
| clocks | clock_idd_ua | 0.158 | 0.186 | 0.145 | 0.261 |
| tgate | ron_kohm (worst) | 11.05 | 8.51 | 11.05 | 6.54 |
| tgate | ron_min_kohm, ron_mid_kohm | 2.87, 6.49 | 3.98, 6.89 | 2.87, 6.49 | 3.44, 5.13 |
| tgate | leak_pa | 0.0024 | 0.206 | 0.0024 | 0.356 |
| tgate | cg_on_ff, cg_onb_ff | 0.73, 0.96 | 0.80, 1.13 | 0.73, 0.96 | 0.83, 1.16 |
| trim_cell | q0_fc | 0.08 | 0.13 | 0.07 | 0.28 |
| trim_cell | qp1_fc, qm1_fc | 5.75, -5.70 | 5.83, -5.59 | 5.20, -5.17 | 7.72, -7.23 |
| trim_cell | qp2_fc, qp4_fc, qp8_fc | 11.39, 22.66, 45.08 | 11.51, 22.85, 45.40 | 10.31, 20.52, 40.85 | 15.18, 30.07, 59.80 |
| trim_cell | qp15_fc, qm15_fc | 86.25, -86.44 | 85.53, -86.52 | 78.18, -78.34 | 112.04, -113.54 |

- The tgate testbench holds MOS devices only, so its figures are the same at both ss crossings.
- ugf_khz is the crossover of the loop gain, not the OTA's own unity-gain frequency. The lowest, 118 kHz (OTA 1 in phase 1 at ff_wcs_hot), is a closed-loop time constant of 1.35 us, inside the 2 us of the settling budget.
- leadb_ns is the lead of the complementary outputs, which clock_lead does not judge. It stays between 40.7 and 55.9 ns.
- Nominal trim charge scales from 6.4 fC at 3.3 V to 5.82 fC at 3.0 V and 6.98 fC at 3.6 V. The typical-capacitor crossings read 5.76 and 5.73 fC, and the bcs and wcs crossings 10% below and 8% above the nominal at their supply, close to the 10% by which the capacitor corner moves the MIM area term.
- Code +15 draws 1.9% (ss_3v0_cold) and 2.0% (ss_bcs_cold) more charge than the sum of its four bits, each taken less the code-0 charge. At the ff crossings the two agree within 0.4%. At 3.3 V and 27 C the two agreed within 0.1% (Offset trim: charge per code), and the trimmed offset is specified there only, so no row applies here. At code 15 a 2% difference is about 0.5 mV of output.

## Notes

- The clocks testbench's operating point converged by gmin stepping at both ss crossings and only by ngspice's transient fallback at both ff crossings, and signoff printed its note. start_error_v shows every phase within 10 uV of its rail at the start. These runs predate the bench's .nodeset of the one DC state, with which Newton converges directly (doc/notes/clocks-operating-point.md); the crossings were not rerun for it.
- No row failed and no block stopped working, so no single-corner run was needed to find a cause.
- Not run at the crossings: the response, thd, trim and trim_steps testbenches, every mismatch sample and every extracted netlist.
