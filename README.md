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

The figures come from `signoff run signoff/filter.toml` of 2026-12-24, the run before this landing, and are from the schematic: transistors, with estimated plate and wire loads on the capacitor array. No layout is drawn yet. Each row is the worst value over the corners that the row names; rows that are not met, or not measured at a corner, stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| passband_tt, gain at 100 Hz | within 0.5 dB | -0.006 dB | | | met |
| gain_1k, against the ideal response of the counts | within 0.5 dB | 0.011 dB | not measured | 0.009 dB | open at ss_cold |
| atten_2k5 | at least 25 dB | 32.0 dB | not measured | 32.0 dB | open at ss_cold |
| atten_3k5 | at least 25 dB | 37.9 dB | not measured | 37.9 dB | open at ss_cold |
| atten_4k5 | at least 25 dB | 33.9 dB | not measured | 33.9 dB | open at ss_cold |
| thd, 1 Vpp at 200 Hz | at most -60 dB | | -96.1 dB | -95.2 dB | met |
| offset_trimmed, 10 samples | within 3 mV | worst 0.82 mV | | | met |
| offset_untrimmed, 10 samples | reported | -14.7 to 5.7 mV | | | reported |
| pm_ota1, pm_ota2, pm_ota3 | at least 55 deg | 81.3 deg | not measured | 79.6 deg | open at ss_cold |
| startup_current | at least 0.5 uA | 1.00 uA | 0.75 uA | 1.33 uA | met |
| startup_time | at most 100 us | 0.28 us | 0.33 us | 0.20 us | met |
| power | at most 0.5 mW | not measured | | | open |
| noise, model_agreement, ripple | | | | | the model is not built |
| ota_operating_point (project) | within 50 mV of agnd | -0.005 mV | not measured | -0.004 mV | open at ss_cold |
| clock_gap (project) | 100 to 500 ns | 163 ns | 167 ns | 152 ns | met |
| clock_lead (project) | 20 to 100 ns | 42 ns | 45 ns | 38 ns | met |
| trim_steps (project) | within 2 mV | not measured | | | open |

"Not measured" means that the run stopped before its end. At ss_cold the response transient stopped at 2.05 ms and the stability bench's second operating point did not converge, at tt the power transient stopped at 3.15 ms, and in the trim_steps bench the run of code -15 stopped during the supply ramp. The cause is in the note on the whole-filter transient (doc/notes/filter-transient-nan.md).

Bench times on 8 cores, from the same run, each run sharing the cores with seven others:

| Bench | Time of one run | Runs |
|---|---|---|
| response | 15 min (tt, ff_hot); ss_cold stopped after 3 min | 3 |
| thd | 15 to 19 min | 2 |
| power | stopped after 3 min | 1 |
| trim | 11 to 13 min a sample | 10 |
| trim_steps | 34 min with the codes one after another; the codes now run side by side | 1 |
| stability | 10 s (4 min at ss_cold, where it fails) | 3 |
| startup | 2 to 4 s | 3 |
| clocks | 11 s | 3 |

The spec check took 54 min in that run, with the trim steps one after another. With the steps side by side, `.ci/run` on a clean clone took 28.5 min on 8 cores (spec 25 min, faults 3 min). Most of the time goes to the clock generator's edges, which need several hundred time points every clock period.

## Planted faults

Each fault is a patch in tests/faults that `signoff run` applies to a copy of the project.

| Fault | Must fail | Last run |
|---|---|---|
| Miller capacitor returned to vss | pm_ota1, pm_ota2, pm_ota3 | not judged: the rows are unmeasured at ss_cold without the fault (at tt the margins fall to 25 to 45 deg with it) |
| Start-up device's gate tied to vss | startup_current, startup_time | caught |
| NOR cross-coupling taken before the delay chains | clock_gap | caught |

## Commands

The typical response, the main job:

    make response

The tests, as CI runs them (pytest, then `signoff run` on every configuration in signoff/, then the pending list):

    make test

`.ci/run` installs what the tests need and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/filter.toml` runs every bench at the corners and mismatch samples that the locked rows name and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

## Layout of the project

| Path | Contents |
|---|---|
| design/ | one SPICE subcircuit a block: ota, tgate, clockgen, bias, trim, caparray (written by tools/caparray.py), lowpass |
| benches/ | ngspice testbenches; include/filter_bench.inc holds the supply, agnd, clock and ADC load of the whole-filter benches |
| haiku_ladder/ | Python: capacitor counts from the netlist, the ideal z-domain response, the waveform reader, the DFT figures, the production trim search and the trim benches |
| signoff/ | filter.toml, the locked filter.limits.toml and the pending list |
| tests/ | pytest cases, cases/ with the project's own inputs, faults/ with the planted faults |
| doc/ | design_review.rst and notes/ on each design failure met |
