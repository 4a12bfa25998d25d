# haiku-ladder

haiku-ladder is a third-order elliptic switched-capacitor lowpass for the readout channel of a sensor chip on IHP SG13G2. It sits between the sensor front end and the ADC, has its cutoff at 1 kHz with a 10 kHz clock and a transmission zero near 2.97 kHz, and runs from 3.0 to 3.6 V over -40 to 85 C. It is hard IP built from sg13_hv transistors and cap_cmim capacitors.

The filter is an LDI leapfrog simulation of a doubly terminated LC ladder. Three stray-insensitive SC integrators work on two non-overlapping phases, single-ended about agnd = vdd/2, which comes from outside like the clock. Integrators 1 and 3 transfer in phase 1 and integrator 2 in phase 2. Both terminations are pre-distorted to g = 1.15 to make up for their half-sample delay, and every capacitor is a whole number of one 132 fF unit. The prototype has 0.1 dB of passband ripple, which the delayed terminations cannot keep: the ideal response of the counts ripples 0.39 dB from DC to 900 Hz (the model bench at tt, in the run that Results names).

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
                   |   +------------ Cx31 -------------+   |  15 pF + 5 pF (ADC)
                   +---------------- Cx13 -----------------+
```

Each integrator is an OTA with its integrating capacitor and bottom-plate switched inputs; integrators 1 and 3 also damp themselves through Cd1 and Cd3. Cx13 and Cx31 are the unswitched feed-through capacitors of the ladder's series branch.

## Results

The figures come from `signoff run` inside `.ci/run` on a clean clone of commit b43b3ac (2026-12-25, 8 cores, empty HOME), where both configurations ended in SIGNOFF PASS. The capacitor array is drawn and every whole-filter and stability figure simulates its extracted netlist (Magic, capacitance only). The transistor blocks (ota, tgate, clockgen, bias, trim) are not drawn, so they are simulated from their schematics with 10 fF of wiring on every node of the whole-filter benches, and signoff marks each row "met on the schematic". The model's rows are computed by the z-domain model from block simulations of the same corner. Each row gives the worst value at each corner that it names; doc/datasheet.md gives every corner and sample of every row from the same run. Rows that are not met stand in `signoff/pending`; after this run none does.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| passband_tt, gain at 100 Hz | within 0.5 dB | -0.008 dB | | | met |
| gain_1k, against the ideal response of the counts | within 0.5 dB | 0.012 dB | 0.017 dB | 0.007 dB | met, extracted array |
| atten_2k5 | at least 25 dB | 31.82 dB | 31.73 dB | 31.89 dB | met |
| atten_3k5 | at least 25 dB | 38.10 dB | 38.13 dB | 38.07 dB | met |
| atten_4k5 | at least 25 dB | 33.96 dB | 33.95 dB | 33.96 dB | met |
| thd, 1 Vpp at 200 Hz | at most -60 dB | | -97.6 dB | -97.1 dB | met |
| offset_trimmed, 10 samples | within 3 mV | -0.63 to 0.80 mV | | | met |
| offset_untrimmed, 10 samples | reported | -10.06 to 7.98 mV | | | reported |
| noise to 5 kHz, the model's estimate from .noise | at most 150 uV | 128.66 uV | 109.03 uV | 148.28 uV | met, 1% inside at ff_hot |
| pm_ota1 | at least 55 deg | 85.3 deg | 86.6 deg | 84.2 deg | met |
| pm_ota2 | at least 55 deg | 81.1 deg | 83.3 deg | 79.1 deg | met |
| pm_ota3 | at least 55 deg | 85.8 deg | 87.1 deg | 84.7 deg | met |
| startup_current | at least 0.5 uA | 1.00 uA | 0.75 uA | 1.33 uA | met |
| startup_time | at most 100 us | 0.29 us | 0.32 us | 0.20 us | met |
| power | at most 0.5 mW | 0.101 mW | | | met |
| model_agreement, model minus transistors at 1 kHz | within 0.3 dB | -0.012 dB | -0.017 dB | -0.008 dB | met |
| ripple (stretch), model, worst of 200 mismatch draws | at most 0.5 dB | 0.389 dB | 0.389 dB | 0.389 dB | met (draw 181) |
| ota_operating_point (project) | within 50 mV of agnd | -0.005 mV | -0.006 mV | -0.004 mV | met |
| stability_true_op (project) | 1 in both phases | 1 | 1 | 1 | met |
| trim_steps (project) | within 2 mV | -0.017 to 0 mV | | | met |
| clock_gap (project) | 100 to 500 ns | 225 ns | 227 ns | 217 ns | met |
| noise_estimate_agreement (project), Welch against analytic | within 5% | -0.05% | -0.06% | -0.04% | met |
| error_gain_agreement (project), tone at each OTA's input, worst OTA | within 0.5 dB | 0.144 dB | 0.145 dB | 0.157 dB | met |
| clock_lead (project) | 20 to 100 ns | 53 ns | 55 ns | 49 ns | met |

The phase margin is the worse of the two phases. The noise row is an estimate: ngspice has no periodic noise analysis and its devices are silent in a transient, so the model bench takes each OTA's input noise density from .noise at the corner, folds it over the OTA's closed-loop bandwidth in both phases, and adds the kT/C of every switched capacitor (design review, R1). The ripple row takes the same seeded draws of the kit's per-unit mismatch of cap_cmim at every corner; the corner's OTA gains and summing-node strays move it by less than the 0.0001 dB that it prints, so its worst draw is the same at all three. With the clock low at the operating point the clock generator has one DC state, phase 1 low and phase 2 high; the clocks testbench names it in a .nodeset, so Newton converges without stepping or ngspice's transient fallback (doc/notes/clocks-operating-point.md), and start_error_v checks that every phase starts at its rail.

doc/crossings.md holds the block testbenches at the crossings of the ranges. They were run on the OTA before its repair for sampled noise (doc/notes/ota-sampled-noise.md) and on the clocks testbench before its .nodeset, and have not been rerun since, so their OTA figures describe the earlier OTA.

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

### The model

haiku_ladder/model.py is the ladder's charge balance with each capacitor's count and the unit from the netlist, each OTA's finite gain and offset, the stray capacitance at each summing node in each phase, and the noise sources. The model bench (haiku_ladder/modelbench.py) measures these at its corner, one simulation after another: the OTAs in their integrators' feedback (gain, offset and .noise), the closed loops with the whole-filter bench's wiring (the strays), and a 5 ms whole-filter transient on transistors with the extracted array, with a 1 kHz tone at the input and smaller tones at each OTA's input. It then runs the model's difference equations over a long seeded record (50 Welch segments of 10,000 samples, Hann window, half overlap) and compares the Welch total with the analytic sum of each source's transfer function. doc/notes/model-summing-node-strays.md tells why the strays are in the model.

## Simulation cost

Every bench runs its simulations one after another, and signoff runs one run folder a worker. The times below are from the same clean-clone run, each the span from the first to the last file written in a run folder. Each ngspice run is one thread, so a run's span is its core time, or a little more where it waited for a core; the sum of the table is 105 core-minutes against the 99 of the whole run.

| Bench | Runs | Simulated ms each | Time of one run | Core-minutes |
|---|---|---|---|---|
| response | 3 | 14 | 5.9 min (tt), 7.1 min (ss_cold), 5.5 min (ff_hot) | 18.5 |
| thd | 2 | 14 | 7.5 min (ss_cold), 5.6 min (ff_hot) | 13.0 |
| power | 1 | 5 | 2.1 min | 2.1 |
| trim | 10 | 8 (4 + 1 at code 0, 2 + 1 at the chosen code) | 3.4 to 3.8 min | 35.4 |
| trim_steps | 1 | 23 (4 + 1, then 2 + 1 for each of six codes) | 10.0 min | 10.0 |
| model | 3 | 5, after the block and closed-loop decks | 2.5 min (tt), 3.4 min (ss_cold), 2.3 min (ff_hot) | 8.2 |
| stability | 3 | | 6 to 10 s | 0.4 |
| startup | 3 | | 2 to 3 s | 0.1 |
| clocks | 3 | 0.2 | 8 to 10 s | 0.4 |
| planted faults of the filter | 7 | | damping_phase 2.5 to 6.3 min a corner (14.6 in all), the other six 2.2 min in all | 16.8 |
| array: DRC, LVS, extraction, ratios and its layout fault | 1 | | 12 s (the step times in its log) | 0.2 |

The whole `.ci/run` used 99 core-minutes (5,916 s of user and system time) of the 160 that CI may use, and took 27.7 min on 8 cores. At ss_cold and ff_hot the damping_phase fault's model runs took longer than the model bench's own runs (6.3 and 5.8 min against 3.4 and 2.3). One simulated ms of the whole filter costs 24 to 32 core-seconds with the extracted array (24 for the ff_hot response, 32 for the ss_cold distortion run), against 64 to 116 on the first cut. The levers were each checked against the tt response (doc/notes/filter-transient-nan.md):
- 10 um logic devices in the clock generator and the trim, whose slow edges let the transient run at reltol 1e-3 without stops, at 0.4 times the time points of 1e-4;
- multi-finger OTA devices in place of parallel copies (12% less time);
- the power average over one input period after 4 ms of settling;
- the trim codes continued in one transient after the first 4 ms.

## Planted faults

Each fault is a patch in tests/faults that `signoff run` applies to a copy of the project; its first lines say that it is a deliberate test bug. All eight were caught in the clean-clone run.

| Fault | Must fail | Last run |
|---|---|---|
| Miller capacitor returned to vss, one run for each OTA | pm_ota1, pm_ota2, pm_ota3 | caught: 31.3 to 46.3, 36.4 to 43.5 and 33.9 to 45.1 deg over the corners and phases |
| Start-up device's gate tied to vss, one run for each row | startup_current, startup_time | caught: 3.4e-7 to 4.6e-5 uA, 300 to 1199 us |
| NOR cross-coupling taken before the delay chains | clock_gap | caught: -42.7 to -5.6 ns |
| Integrator 3's damping capacitor on the phase-2 switches | model_agreement | caught: -13.27 to -11.46 dB over the three corners |
| One unit of C32 drawn on the nets of C23 by the layout script | the array's LVS | caught: C23 is 1,393 um2 of MIM in the layout against 1,306 in the schematic, C32 2,089 against 2,176 |

The review of the plan estimated that the damping fault moves the gain at 1 kHz by about 2.3 dB. With the wrong phase the damping charge returns with the wrong sign, so integrator 3 is undamped rather than damped half a period late, and the transistors' gain at 1 kHz rises 11 to 13 dB above the model's.

## Commands

`make response`, `make model`, `make test` and `make crossings` first set up what they need, so they also run on a fresh clone with HOME empty. They fail when ngspice, signoff or the kit under `$PDK_ROOT` (default /opt/pdk) is missing. They install the Python packages of requirements.txt (numpy, scipy, matplotlib, pytest and klayout) into a virtual environment in build/venv, whose bin/ goes first on PATH for the benches' own scripts too, and they draw the array's layout, build/caparray.gds.

The typical response, the main job:

    make response

The model bench at tt, which prints the noise estimate, the agreement with the transistors and the ripple:

    make model

The capacitor array's layout, build/caparray.gds, and its picture doc/caparray.png:

    make layout
    make doc/caparray.png

The tests, as CI runs them (pytest, then `signoff run` on every configuration in signoff/, then the pending list):

    make test

`.ci/run` installs make where it is missing, gives the run a temporary HOME where HOME is empty or read-only, and runs `make test`.

The datasheet's plots, from a finished `signoff run signoff/filter.toml`, each carrying the name of that run:

    make plots RUN="clean-clone CI run of b43b3ac"

The table of electrical characteristics in doc/datasheet.md, from the same run:

    python3 tools/characteristics.py build/signoff/filter/spec/values.csv

Every testbench that a locked row uses, except the two trim benches, at the five crossings of the supply, temperature and passive ranges, outside CI, with the results in doc/crossings.md (JOBS sets how many runs share the cores, 2 by default):

    make crossings JOBS=2

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/filter.toml` runs every bench at the corners and mismatch samples that the locked rows name and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

The kit's DRC deck, which the sign-off runs on every drawn block, checks LU.b (a substrate tie within 20 um of N+ active) and the wide-line spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR. The project writes no script of its own for these rules, because it writes no check that the sign-off makes (doc/design_review.rst, Repairs after the first cut). The layout script draws wide-line spacing and any substrate ties correctly by construction.

## Layout of the project

| Path | Contents |
|---|---|
| design/ | one SPICE subcircuit a block: ota, tgate, clockgen, bias, trim, caparray (written by tools/caparray.py), ladder (the array and the integrators' switches), lowpass |
| benches/ | ngspice testbenches; include/filter_bench.inc holds the supply, agnd, clock and ADC load of the whole-filter benches |
| haiku_ladder/ | Python: capacitor counts from the netlist, the ideal z-domain response, the z-domain model with its noise sources (model.py) and its bench (modelbench.py), the waveform reader, the DFT and Welch figures, the stability log check, the production trim search and the trim benches |
| signoff/ | filter.toml, the locked filter.limits.toml, caparray.toml for the drawn array, and the pending list |
| crossings/ | crossings.toml, the testbenches of the locked rows at the five crossings of the ranges, with bars 15% inside each limit (not run by CI) |
| tools/ | the array's netlist generator, its layout script and its picture; the datasheet's table (characteristics.py) and plots (datasheet_plots.py) |
| tests/ | pytest cases, cases/ with the project's own inputs, faults/ with the planted faults |
| doc/ | datasheet.md with its plots, design_review.rst, crossings.md and notes/ on each design failure met |
