# haiku-ladder

haiku-ladder is a third-order elliptic switched-capacitor lowpass for the readout channel of a sensor chip on IHP SG13G2. It sits between the sensor front end and the ADC, has its cutoff at 1 kHz with a 10 kHz clock and a transmission zero near 2.97 kHz, and runs from 3.0 to 3.6 V over -40 to 85 C. It is hard IP built from sg13_hv transistors and cap_cmim capacitors.

The filter is an LDI leapfrog simulation of a doubly terminated LC ladder. Three stray-insensitive SC integrators work on two non-overlapping phases, single-ended about agnd = vdd/2, which comes from outside like the clock. Integrators 1 and 3 transfer in phase 1 and integrator 2 in phase 2. Both terminations are pre-distorted to g = 1.15 to make up for their half-sample delay, and every capacitor is a whole number of one 132 fF unit.

```
                         clk                         trim0..4
                          |                              |
                    +----------+     +------+       +-------+
                    | clockgen |     | bias |       | trim  |
                    +----------+     +------+       +-------+
                 p1 p1e p2 p2e    ib1 ib2 ib3           | charge into INT 3
                 to every switch   to the OTAs          v
                 +---------+       +---------+       +---------+
     in --Cin--> |  INT 1  |--C21->|  INT 2  |--C32->|  INT 3  |--+--> out
                 | phase 1 |<-C12--| phase 2 |<-C23--| phase 1 |  |
                 +---------+       +---------+       +---------+  |
                   ^   |                               ^   |      |
                   |   +------------ Cx31 -------------+   |    5 pF (ADC)
                   +---------------- Cx13 -----------------+
```

Each integrator is an OTA with its integrating capacitor and bottom-plate switched inputs; integrators 1 and 3 also damp themselves through Cd1 and Cd3. Cx13 and Cx31 are the unswitched feed-through capacitors of the ladder's series branch.

## Results

The figures come from `signoff run` inside `.ci/run` on a clean clone of commit c3efb6b (2026-12-24, 8 cores, empty HOME). The capacitor array is drawn and every whole-filter and stability figure simulates its extracted netlist (Magic, capacitance only). The transistor blocks (ota, tgate, clockgen, bias, trim) are not drawn, so they are simulated from their schematics with 10 fF of wiring on every node of the whole-filter benches, and signoff marks each row "met on the schematic". Each row gives the worst value at each corner that it names. Rows that are not met stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| passband_tt, gain at 100 Hz | within 0.5 dB | -0.008 dB | | | met |
| gain_1k, against the ideal response of the counts | within 0.5 dB | 0.001 dB | 0.005 dB | -0.002 dB | met, extracted array |
| atten_2k5 | at least 25 dB | 32.01 dB | 31.96 dB | 32.05 dB | met |
| atten_3k5 | at least 25 dB | 37.98 dB | 38.00 dB | 37.97 dB | met |
| atten_4k5 | at least 25 dB | 33.94 dB | 33.94 dB | 33.94 dB | met |
| thd, 1 Vpp at 200 Hz | at most -60 dB | | -94.6 dB | -92.5 dB | met |
| offset_trimmed, 10 samples | within 3 mV | -0.55 to 0.73 mV | | | met |
| offset_untrimmed, 10 samples | reported | -9.65 to 8.07 mV | | | reported |
| pm_ota1 | at least 55 deg | 85.5 deg | 87.0 deg | 84.1 deg | met |
| pm_ota2 | at least 55 deg | 81.0 deg | 83.8 deg | 78.3 deg | met |
| pm_ota3 | at least 55 deg | 80.6 deg | 82.5 deg | 78.8 deg | met |
| startup_current | at least 0.5 uA | 1.00 uA | 0.75 uA | 1.33 uA | met |
| startup_time | at most 100 us | 0.27 us | 0.33 us | 0.23 us | met |
| power | at most 0.5 mW | 0.101 mW | | | met |
| noise, model_agreement, ripple | | | | | the model is not built |
| ota_operating_point (project) | within 50 mV of agnd | -0.005 mV | -0.006 mV | -0.004 mV | met |
| stability_true_op (project) | 1 in both phases | 1 | 1 | 1 | met |
| clock_gap (project) | 100 to 500 ns | 225 ns | 227 ns | 217 ns | met |
| clock_lead (project) | 20 to 100 ns | 53 ns | 55 ns | 49 ns | met |
| trim_steps (project) | within 2 mV | -0.020 to 0.006 mV | | | met |

The phase margin is the worse of the two phases. The clocks testbench's operating point converges only by ngspice's transient fallback (signoff prints a note), because the NOR latch holds two stable states at DC. The bench starts the clock from a defined level and checks that every phase starts at its rail (start_error_v), and the item stands in the pending list (clocks_operating_point).

### Capacitor array

The array (design/caparray.spice, 230 units of 132 fF in three common-centroid groups with a ring of dummies) is drawn by tools/caparray_layout.py into build/caparray.gds, which `make layout` builds and no commit holds. doc/caparray.png shows it, rendered by tools/caparray_plot.py. signoff/caparray.toml judges it alone, and in the same run it passed (SIGNOFF PASS):

| Check | Result |
|---|---|
| DRC, the kit's deck | no violation |
| LVS | matched, 230 devices and 17 ports |
| Size | 54,879 um2 (396 um by 139 um) |
| Extracted wiring capacitance | 2,874 fF |
| array_ratios (project), each branch capacitor against its integrating capacitor | +0.155% worst (ff_hot), within 0.5% |

The summing nodes couple 4 to 7 fF to switched bottom plates, more than the plan's estimate, and the whole-filter rows above include that coupling (doc/notes/caparray-layout.md).

## Simulation cost

Every bench runs its simulations one after another, and signoff runs one run folder a worker. The times below are from the same clean-clone run, where eight runs shared 8 cores. Each ngspice run is one thread, so the time of a run is its core time.

| Bench | Runs | Simulated ms each | Time of one run | Core-minutes |
|---|---|---|---|---|
| response | 3 | 14 | 6.0 min (tt), 7.5 min (ss_cold), 5.8 min (ff_hot) | 19.2 |
| thd | 2 | 14 | 7.6 min (ss_cold), 5.4 min (ff_hot) | 13.0 |
| power | 1 | 5 | 2.0 min | 2.0 |
| trim | 10 | 8 (4 + 1 at code 0, 2 + 1 at the chosen code) | 3.1 to 3.9 min | 33.9 |
| trim_steps | 1 | 23 (4 + 1, then 2 + 1 for each of six codes) | 9.6 min | 9.6 |
| stability | 3 | | 6 to 10 s | 0.4 |
| startup | 3 | | 1 to 3 s | 0.1 |
| clocks | 3 | 0.2 | 11 to 14 s | 0.6 |
| planted faults of the filter | 6 | | 26 s in all | 0.4 |
| array: DRC, LVS, extraction, ratios and its layout fault | 1 | | 14 s (the step times in its log) | 0.3 |

The whole `.ci/run` used 81 core-minutes (4,850 s of user and system time) and took 17.6 min on 8 cores. One simulated ms of the whole filter costs 24 to 32 core-seconds (26 for the tt response, 32 at ss_cold) with the extracted array, against 64 to 116 on the first cut. The levers were each checked against the tt response (see the note on the whole-filter transient):
- 10 um logic devices in the clock generator and the trim, whose slow edges let the transient run at reltol 1e-3 without stops, at 0.4 times the time points of 1e-4;
- multi-finger OTA devices in place of parallel copies (12% less time);
- the power average over one input period after 4 ms of settling;
- the trim codes continued in one transient after the first 4 ms.

## Planted faults

Each fault is a patch in tests/faults that `signoff run` applies to a copy of the project. All four were caught in the clean-clone run.

| Fault | Must fail | Last run |
|---|---|---|
| Miller capacitor returned to vss | pm_ota1, pm_ota2, pm_ota3 | caught: 29 to 36, 38 to 50 and 25 to 36 deg over the corners and phases |
| Start-up device's gate tied to vss | startup_current, startup_time | caught: 3e-7 to 4e-5 uA, 301 to 1199 us |
| NOR cross-coupling taken before the delay chains | clock_gap | caught: -43 to -6 ns |
| One unit of C32 drawn on the nets of C23 by the layout script | the array's LVS | caught: C23 is 1,393 um2 of MIM in the layout against 1,306 in the schematic, C32 2,089 against 2,176 |

## Commands

The typical response, the main job:

    make response

The capacitor array's layout, build/caparray.gds, and its picture doc/caparray.png:

    make layout
    make doc/caparray.png

The tests, as CI runs them (pytest, then `signoff run` on every configuration in signoff/, then the pending list):

    make test

`.ci/run` installs what the tests need and runs `make test`.

The shortest testbench of each block at the crossings of the supply and temperature ranges (ss and ff MOS at 3.0 V, and each with the opposite resistor and capacitor corner), outside CI, with the results in doc/crossings.md:

    make crossings

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/filter.toml` runs every bench at the corners and mismatch samples that the locked rows name and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

The kit's DRC deck, which the sign-off runs on every drawn block, checks LU.b (a substrate tie within 20 um of N+ active) and the wide-line spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR. The project writes no script of its own for these rules, because it writes no check that the sign-off makes, and the item stands in the pending list (own_rule_checks) with that reason. The layout script draws wide-line spacing and any substrate ties correctly by construction.

## Layout of the project

| Path | Contents |
|---|---|
| design/ | one SPICE subcircuit a block: ota, tgate, clockgen, bias, trim, caparray (written by tools/caparray.py), ladder (the array and the integrators' switches), lowpass |
| benches/ | ngspice testbenches; include/filter_bench.inc holds the supply, agnd, clock and ADC load of the whole-filter benches |
| haiku_ladder/ | Python: capacitor counts from the netlist, the ideal z-domain response, the waveform reader, the DFT figures, the stability log check, the production trim search and the trim benches |
| signoff/ | filter.toml, the locked filter.limits.toml, caparray.toml for the drawn array, and the pending list |
| crossings/ | crossings.toml, the block testbenches at the crossings of the ranges (not run by CI) |
| tools/ | the array's netlist generator, its layout script and its picture |
| tests/ | pytest cases, cases/ with the project's own inputs, faults/ with the planted faults |
| doc/ | design_review.rst, crossings.md and notes/ on each design failure met |
