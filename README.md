# haiku-ladder

haiku-ladder is a third-order elliptic switched-capacitor lowpass for the readout channel of a sensor chip on IHP SG13G2. It sits between the sensor front end and the ADC, has its cutoff at 1 kHz with a 10 kHz clock and a transmission zero near 2.97 kHz, and runs from 3.0 to 3.6 V over -40 to 85 C. It is hard IP built from sg13_hv transistors and cap_cmim capacitors.

The filter is an LDI leapfrog simulation of a doubly terminated LC ladder. Three stray-insensitive SC integrators work on two non-overlapping phases, single-ended about agnd = vdd/2, which comes from outside like the clock. Integrators 1 and 3 transfer in phase 1 and integrator 2 in phase 2. Both terminations are pre-distorted to g = 1.15 to make up for their half-sample delay, and every capacitor is a whole number of one 132 fF unit. The prototype has 0.1 dB of passband ripple, which the delayed terminations cannot keep: the ideal response of the counts ripples 0.39 dB from DC to 900 Hz (the model bench at tt, in the run that Results names).

```
          clk rst_n div
               |
          +--------+     +------------+
          | clkdiv |---->| levelshift |
          +--------+     +------------+
           vdd_core            |
                          clk at vdd                 trim0..4
                               |                         |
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

The clock passes a divider on the kit's 1.2 V standard cells (rtl/clkdiv.sv, supply vdd_core) and a level shifter to vdd before the phase generator. With div high the divider halves the clock, and since the response depends only on f/fs the same capacitors then give a second cutoff at 500 Hz with its notch near 1.49 kHz. div and rst_n each pass two flip-flops clocked by clk, and the select changes only while both candidate clocks are low, so no phase is ever shorter than half a clock period, through mode changes and resets alike.

| Pin | Level | Function |
|---|---|---|
| vdd_core | 1.08 to 1.32 V | supply of the divider and of the level shifter's input side |
| clk | vdd_core | 10 kHz clock |
| div | vdd_core | low: 1 kHz cutoff, high: 500 Hz cutoff (clock divided by two) |
| rst_n | vdd_core | active low, held over at least three rising edges of clk at power-up |

## Results

The figures come from `signoff run` inside `.ci/run` on a clean clone of commit 07a68dd (2026-12-25, 8 cores, empty HOME, the machine otherwise idle), where all four configurations ended in SIGNOFF PASS. The capacitor array, the OTA and the transmission gate are drawn, and every whole-filter, stability and model figure simulates their extracted netlists (Magic, capacitance only). The clock generator, level shifter, bias and trim cell are not drawn, so they are simulated from their schematics, and signoff marks each row "met on the schematic". The whole-filter benches solve with KLU and keep 10 fF from every node to ground as a numerical aid (doc/notes/extracted-ota-solver.md). In every whole-filter bench the clock passes the divider's RTL (d_cosim, through Verilator), the level shifter and the generator, with rst_n held low for the first 430 us. The model's rows are computed by the z-domain model from block simulations of the same corner. Each row gives the worst value at each corner that it names; doc/datasheet.md gives every corner and sample of every row from the same run. Rows that are not met stand in `signoff/pending`; after this run the only entry is the damping fault, which moved out of CI (Planted faults).

| Bench | Rows | Drawn blocks extracted | Schematics |
|---|---|---|---|
| response, thd, power, trim, and the model bench's 5 ms transient | passband_tt, gain_1k, atten_*, thd, offset_*, power, model_agreement, error_gain_agreement, margin rows | array, three OTAs, 26 transmission gates | clock generator, level shifter, bias, trim cell |
| model bench's fixtures (gain, offset, .noise, strays) | noise, noise_estimate_agreement, model_strays | array, OTA, transmission gates | trim cell |
| stability | pm_ota1 to pm_ota3, ota_operating_point, stability_true_op | array, OTA, transmission gates | bias, trim cell |
| startup | startup_current, startup_time | OTA as the bias's load | bias |
| clocks | clock_gap, clock_lead | array and transmission gates as the phases' load | clock generator, level shifter, trim cell |
| levelshift | levelshift_* | | level shifter |
| ota_gain (signoff/ota.toml) | ota_dc_gain, ota_ugf | OTA | |
| tgate_ron (signoff/tgate.toml) | tgate_ron | transmission gate | |
| caparray (signoff/caparray.toml) | array_ratios, sum_coupling | array | |

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| passband_tt, gain at 100 Hz | within 0.5 dB | -0.007 dB | | | met |
| gain_1k, against the ideal response of the counts | within 0.5 dB | 0.026 dB | 0.032 dB | 0.021 dB | met |
| atten_2k5 | at least 25 dB | 31.64 dB | 31.53 dB | 31.74 dB | met |
| atten_3k5 | at least 25 dB | 38.00 dB | 37.99 dB | 37.99 dB | met |
| atten_4k5 | at least 25 dB | 33.85 dB | 33.82 dB | 33.86 dB | met |
| thd, 1 Vpp at 200 Hz | at most -60 dB | | -96.9 dB | -100.8 dB | met |
| offset_trimmed, 10 samples | within 3 mV | -0.71 to 0.81 mV | | | met |
| offset_untrimmed, 10 samples | reported | -2.75 to 2.79 mV | | | reported |
| noise to 5 kHz, the model's estimate from .noise | at most 150 uV | 102.60 uV | 86.35 uV | 120.05 uV | met, 20% inside at ff_hot |
| pm_ota1 | at least 55 deg | 83.2 deg | 85.2 deg | 81.3 deg | met |
| pm_ota2 | at least 55 deg | 78.7 deg | 81.1 deg | 76.6 deg | met |
| pm_ota3 | at least 55 deg | 83.9 deg | 85.5 deg | 82.2 deg | met |
| startup_current | at least 0.5 uA | 1.00 uA | 0.75 uA | 1.33 uA | met |
| startup_time | at most 100 us | 0.25 us | 0.31 us | 0.22 us | met |
| power | at most 0.5 mW | 0.112 mW | | | met |
| model_agreement, model minus transistors at 1 kHz | within 0.3 dB | -0.028 dB | -0.032 dB | -0.024 dB | met |
| ripple (stretch), model, worst of 200 mismatch draws | at most 0.5 dB | 0.389 dB | 0.389 dB | 0.389 dB | met |
| ota_operating_point (project) | within 50 mV of agnd | -0.000 mV | -0.001 mV | -0.000 mV | met |
| stability_true_op (project) | 1 in both phases | 1 | 1 | 1 | met |
| model_strays (project), fixture strays outside 0 to 1 pF | 0 fF | 0 fF | 0 fF | 0 fF | met |
| clock_gap (project), behind the level shifter | 100 to 500 ns | 229 ns | 230 ns | 221 ns | met |
| noise_estimate_agreement (project), Welch against analytic | within 5% | 0.02% | 0.01% | 0.01% | met |
| error_gain_agreement (project), tone at each OTA's input, worst OTA | within 0.5 dB | 0.095 dB | 0.096 dB | 0.090 dB | met |
| clock_lead (project), behind the level shifter | 20 to 100 ns | 49 ns | 48 ns | 49 ns | met |

At ss_cold (-40 C) these figures come from KLU, which at -40 C carries a spurious current of about 50 pA through each OTA's bias filter and moved a trimmed offset by up to 3 mV in the drift runs (doc/notes/drift-cold-step.md). The ss_cold rows are gains, attenuations, distortion, noise from .noise (default solver) and phase margins (default solver), not DC levels, but the response and THD at ss_cold were not compared with the default solver, because those runs did not finish within signoff's 40 minutes.

The untrimmed offsets differ from the runs before the OTA was drawn. The ten mismatch samples keep their seeds, but Magic gives the OTA one device a finger, so every later device takes another draw.

After the trim at 27 C the offset stays within 0.60 mV of zero from -40 to 85 C on three mismatch samples, and moves by at most 0.08 mV over the range (doc/drift.md). These figures come from `make drift` on commit 913d54c (SIGNOFF PASS), outside CI, from 0 to 85 C, and at -40 C from reruns of the same decks with the default solver, because the run's own -40 C figures were KLU's.

### Second cutoff

The div-2 response, the trim steps and the clock path run under `make longruns`, outside CI, because CI has no room for them once the OTA is extracted (Simulation cost). Their rows below come from `make longruns` on commit 913d54c (SIGNOFF PASS, doc/longruns.md), whose circuit and testbenches are those of the CI run above except the stability testbench's options. The level shifter's, the logic testbench's and the flow's rows come from the CI run.

| Row (project) | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| div2_gain_500, gain at 500 Hz with div high, against the ideal response of the counts at fs = 5 kHz | within 0.5 dB | 0.012 dB | | 0.010 dB | met (make longruns) |
| div2_atten_1k25, against 50 Hz | at least 25 dB | 31.91 dB | | 31.96 dB | met (make longruns) |
| div2_atten_1k75 | at least 25 dB | 37.93 dB | | 37.91 dB | met (make longruns) |
| div2_atten_2k25 | at least 25 dB | 33.87 dB | | 33.87 dB | met (make longruns) |
| clock_path_p1, shortest phase 1 through mode changes and resets | at least 45 us | 49.67 us | 49.68 us | 49.68 us | met (make longruns) |
| clock_path_p2, shortest phase 2 | at least 45 us | 49.66 us | 49.65 us | 49.68 us | met (make longruns) |
| clock_path_pulses, against the RTL's count for the same stimulus | 24 | 24 | 24 | 24 | met (make longruns) |
| trim_steps, each bit alone and codes +15 and -15 | within 2 mV | -0.047 to 0.020 mV | | | met (make longruns) |
| levelshift_delay_rise and _fall | at most 200 ns | 62.0, 42.2 ns | 59.4, 48.6 ns | 64.4, 40.8 ns | met |
| levelshift_duty, output high time minus input high time | within 100 ns | -19.8 ns | -10.8 ns | -23.6 ns | met |
| levelshift_rise and _fall, 10 to 90% | 3 to 30 ns | 14.0, 10.1 ns | 11.9, 8.2 ns | 15.9, 12.1 ns | met |
| levelshift_static, leakage in either state | at most 1000 pA | 1.8 pA | 0.02 pA | 126.6 pA | met |
| logic_failures, Icarus, 100,000 clock periods | 0 | 0 | | | met |
| logic_unknowns, after rst_n rises | 0 | 0 | | | met |
| flow_route_violations | 0 | 0 | | | met |
| flow setup and hold slack at the slow Liberty corner, 5% derate | at least 0 | 49,999.2 and 0.293 ns | | | met |
| flow setup and hold slack at the fast Liberty corner, 5% derate | at least 0 | 49,999.7 and 0.124 ns | | | met |

The div-2 rows run at tt and ff_hot only: halving the clock doubles every settling time, so the cold slow corner settles more easily than at 10 kHz, while the hot corner's leakage over 100 us phases binds. The logic testbench and the flow see no analog corner and report under tt. The flow's setup slack is about half the 100 us period, because its worst paths run from one edge of clk to the other. The routed divider has 32 standard cells on a 100 um square die (doc/notes/clkdiv-flow.md).

The margin rows (project) hold the same figures to tighter bars and all passed: noise at most 127.5 uV, each phase margin at least 65 deg, each attenuation at least 30 dB, THD at most -90 dB (ss_cold and ff_hot) and power at most 0.2 mW (tt). The phase margin is the worse of the two phases. The noise row is an estimate: ngspice has no periodic noise analysis and its devices are silent in a transient, so the model bench takes each OTA's input noise density from .noise at the corner, folds it over the OTA's closed-loop bandwidth in both phases, and adds the kT/C of every switched capacitor (design review, R1). The ripple row takes the same seeded draws of the kit's per-unit mismatch of cap_cmim at every corner; the corner's OTA gains and summing-node strays move it by less than the 0.0001 dB that it prints, so its worst draw is the same at all three. With the clock low at the operating point the clock generator has one DC state, phase 1 low and phase 2 high; the clocks testbench names it in a .nodeset, so Newton converges without stepping or ngspice's transient fallback (doc/notes/clocks-operating-point.md), and start_error_v checks that every phase starts at its rail. The clocks testbench loads the generator with the ladder cell and the trim, as in the filter, and drives it through the level shifter.

The THD is taken from a 10 ms window after 6 ms of settling. With the reset at power-up the filter's clock starts at 350 us, and over a window from 4 ms a decaying start-up residue read as harmonics and failed the -90 dB bar at two crossings (doc/notes/thd-settling.md).

The design holds every row 15% inside its limit (5 dB for the attenuations, 10 deg for the phase margins, -90 dB for THD and 0.2 mW for power) at the three corners, where the margin rows gate it, and at the six crossings of the architecture's sections "Margin at every operating point" and "Second cutoff". doc/crossings.md holds the crossings' run on commit 913d54c with the OTA and the transmission gate extracted, whose circuit and testbenches are those of this run except the stability testbench's options, and there every row met its bar (SIGNOFF PASS). Its stability rows were run again on commit 74b6858 with the present options and met their bars too. The nearest approaches are the noise at ss MOS, 3.0 V, 85 C with bcs passives, 120.66 uV against 127.5 uV, and the THD at ss MOS, 3.0 V, -40 C with bcs passives, -94.6 dB. The two crossings at -40 C ran with KLU, as the sign-off's ss_cold does.

### Drawn blocks

The three drawn blocks take 55,987 um2 (the array), 39,655 um2 (each OTA) and 16.0 um2 (each transmission gate), 175,368 um2 for the array, three OTAs and 26 gates before placement. The clock generator, level shifter, bias, trim cell and the output loads are not drawn yet.

The layouts' pictures are doc/caparray.png, doc/ota.png and doc/tgate.png, each rendered by tools/layout_plot.py from its GDS (`make doc/caparray.png doc/ota.png doc/tgate.png`).

### Capacitor array

The array (design/caparray.spice, 230 units of 132 fF in three common-centroid groups with a ring of dummies) is drawn by tools/caparray_layout.py into build/caparray.gds, which `make layout` builds and no commit holds. Every column of a group carries one top-plate net, so no summing-node or top-plate track crosses a unit of another net (doc/notes/caparray-summing-node-coupling.md). doc/caparray.png shows it, rendered by tools/layout_plot.py. signoff/caparray.toml judges it alone, and in the same run it passed (SIGNOFF PASS):

| Check | Result |
|---|---|
| DRC, the kit's deck | no violation |
| LVS | matched, 230 devices and 17 ports |
| Size | 55,987 um2 (370.5 um by 151.1 um) |
| Extracted wiring capacitance | 1,948 fF |
| array_ratios (project), each branch capacitor against its integrating capacitor, t and sum read as one source | +0.041% worst (ff_hot), within 0.5% |
| sum_coupling (project), each switched bottom plate onto each summing node | 0.196 fF worst (sum2 to b21), at most 2 fF |

### OTA

The OTA (design/ota.spice, unchanged) is drawn from the kit's PCells by tools/ota_layout.py into build/ota.gds, which `make layout` builds and no commit holds. The input pair and the mirror are single fingers in common-centroid order with a dummy at each end, in rows under the twelve Miller units, and the two resistors are straight segments in series (doc/notes/ota-layout.md). doc/ota.png shows it. signoff/ota.toml judges it alone with benches/ota_gain.sp, which holds it open-loop with a fixed load of 10 pF, and in the same CI run it passed (SIGNOFF PASS), with its planted layout fault caught:

| Check | Result |
|---|---|
| DRC, the kit's deck | no violation |
| LVS | matched, 26 devices and 6 ports |
| Size | 39,655 um2 (224.6 um by 176.6 um) |
| Extracted wiring capacitance | 1,098 fF |
| ota_dc_gain (project), open loop with 10 pF | 110.92 dB worst (ss_cold), at least 60 dB |
| ota_ugf (project), with 10 pF | 116.95 kHz worst (ff_hot), at least 60 kHz |

### Transmission gate

The transmission gate (design/tgate.spice) is drawn by tools/tgate_layout.py from the kit's PCells into build/tgate.gds, 2.37 um by 6.75 um (16.0 um2), with a and b mirror images of each other, so that one layout serves all 26 switches (doc/tgate.png, doc/notes/tgate-layout.md). signoff/tgate.toml judges it alone, and in the same CI run it passed (SIGNOFF PASS) with no DRC violation, 2 devices and 6 ports matched, 1.44 fF of extracted wiring and an on-resistance over the signal swing of at most 10.17 kohm (ss_cold) against the 50 kohm of the row tgate_ron.

### Clock path

The filter's clock comes from clkdiv (rtl/clkdiv.sv) on the kit's 1.2 V standard cells, through the level shifter (design/levelshift.spice) into the clock generator. The whole-filter benches run the divider's RTL through d_cosim and Verilator, whose output bridge drives the level shifter with 2 ns edges. They first ran it in Icarus, whose d_cosim shim deadlocked at the start of one run in about seventy (doc/notes/divider-cosim.md). The clock path testbench (benches/clockpath.sp) runs it as transistors: `make setup` runs the stock flow on the divider and writes its routed netlist with tools/cells_spice.py as build/clkdiv_cells.spice, 32 standard cells in one subcircuit. The level shifter and the generator follow it, with the filter's load on the phases as in the clocks testbench.

The testbench powers up with rst_n held low over six clock edges. It then changes div four times, each time in another quarter of the clock period, and asserts rst_n three times: while clk/2 is high, while it is low and in the clk mode. The moments come from a seeded draw that the deck lists. The rows clock_path_p1 and clock_path_p2 hold the shortest high time of each phase, from the first whole phase after the power-up reset takes hold, to at least 45 us. The row clock_path_pulses holds the number of whole phase-1 pulses to the 24 that the RTL gives in Icarus for the same stimulus (tests/test_clockpath_sequence.py reads the stimulus from the deck), because a synchroniser that caught a wrong level would change the sequence without shortening a phase. The testbench carries 20 fF on every node, without which the divider's edges of tens of ps stopped two runs with a time step too small (doc/notes/clockpath-timestep.md).

The logic testbench (benches/clkdiv_tb.sv) checks the divider against a reference model of its behaviour, written apart from the RTL, over four seeds of 25,000 clock periods with div and rst_n changing at random moments, 1,169 of them within 5 ns of a clock edge. It counts every phase shorter than half a clock period, every wrong ratio, duty or level once a switch-over has had its latency (2.5 to 3.5 clock periods), and every unknown output after rst_n rises. It does not see the divider toggling in the clk mode, because the ports show the same waveform (doc/design_review.rst).

### The model

haiku_ladder/model.py is the ladder's charge balance with each capacitor's count and the unit from the netlist, each OTA's finite gain and offset, the stray capacitance at each summing node in each phase, and the noise sources. The model bench (haiku_ladder/modelbench.py) measures these at its corner, one simulation after another: the OTAs in their integrators' feedback (gain, offset and .noise), the closed loops with the whole-filter bench's wiring (the strays), and a 5 ms whole-filter transient on transistors with the extracted array, with a 1 kHz tone at the input and smaller tones at each OTA's input. It then runs the model's difference equations over a long seeded record (50 Welch segments of 10,000 samples, Hann window, half overlap) and compares the Welch total with the analytic sum of each source's transfer function. doc/notes/model-summing-node-strays.md tells why the strays are in the model.

## Simulation cost

Every bench runs its simulations one after another, and signoff runs one run folder a worker. The times below are from the clean-clone run of commit 07a68dd, each the span from the first to the last file written in a run folder. Each ngspice run is one thread, so a run's span is its core time, or a little more where it waited for a core.

| Bench | Runs | Simulated ms each | Time of one run | Core-minutes |
|---|---|---|---|---|
| response | 3 | 14 | 587 to 591 s | 29.4 |
| thd | 2 | 16 | 679 s (ff_hot), 700 s (ss_cold) | 23.0 |
| power | 1 | 5 | 207 s | 3.5 |
| trim | 10 | 8 (4 + 1 at code 0, 2 + 1 at the chosen code) | 284 to 325 s | 50.3 |
| model | 3 | 5, after the block and closed-loop decks | 296 to 640 s | 25.5 |
| stability, startup, clocks, levelshift | 12 | | 3 to 22 s | 2.1 |
| flow (stock OpenROAD flow and timing at two corners) | 1 | | 43 s | 0.7 |
| logic (Icarus, four seeds) | 1 | | 2 s | 0.0 |
| planted faults of the filter | 7 | | 55 s in all, wall | about 3 |
| array, OTA and transmission gate: DRC, LVS, extraction, rows and layout faults | 3 | | 2 to 15 s | 0.5 |

The whole `.ci/run` used 141 core-minutes (8,481 s of user and system time, from /usr/bin/time) of the 160 that CI may use, and took 23.8 min on 8 cores. The run of 875042c, before the OTA and the transmission gate were drawn, used 143.

Drawn and extracted, the OTA has 35 MOS in place of 11, because Magic gives one device a finger, and 305 coupling capacitors among its nets. With ngspice's default solver the tt response then took 5.1 times longer (1,963 against 388 s of CPU), because the factors filled in; with KLU it took 1.45 to 1.6 times longer than before (doc/notes/extracted-ota-solver.md). One simulated ms of the response at tt costs 42 core-seconds in this run against 29 in the run of 875042c. To stay within the 160 core-minutes, these runs moved to `make longruns`, outside CI, with their results in doc/longruns.md:
- the div-2 response at tt and ff_hot (14.0 core-minutes in the run of 875042c, 26.7 in `make longruns`);
- the trim steps at tt (12.2, now 21.8);
- the clock path on standard cells at three corners (11.2, now 12.4);
- the damping fault, with the model bench at tt (8.5 over three corners in the run of 875042c).

The crossings (`make crossings`, outside CI) used 219 core-minutes in their run on commit 913d54c (doc/crossings.md). The drift run (`make drift`, outside CI) used 73 core-minutes on the same commit (doc/drift.md).

## Planted faults

Each fault is a patch in tests/faults that `signoff run` applies to a copy of the project; its first lines say that it is a deliberate test bug. In the clean-clone run of 07a68dd all seven of the filter, the array's and the OTA's were caught. The damping fault runs under `make longruns` and is not caught yet (signoff/pending).

| Fault | Must fail | Last run |
|---|---|---|
| Miller units' bottom plates drawn on vss by the OTA's layout script, one run for each OTA | pm_ota1, pm_ota2, pm_ota3 | caught: 34.3 to 48.0, 37.9 to 46.6 and 36.6 to 46.5 deg over the corners and phases |
| Start-up device's gate tied to vss, one run for each row | startup_current, startup_time | caught: 3.4e-7 to 4.6e-5 uA, 301 to 1199 us |
| NOR cross-coupling taken before the delay chains | clock_gap | caught: -31.7 to -0.7 ns |
| Integrator 3's damping capacitor on the phase-2 switches | model_agreement_tt, under `make longruns` | not caught: the model bench's fixture deck found no operating point under the fault in the clean-clone run of b6ab47c and in a single run at tt since, so the row got no value |
| div applied to the divider's select without its synchronisers and low-phase gating | logic_failures | caught: 14,718 failures over the four seeds |
| One unit of C32 drawn on the nets of C23 by the layout script | the array's LVS | caught |
| The drain of one finger of xm1 drawn to the mirror track by the OTA's layout script | the OTA's LVS | caught: 8 NMOS classes in the layout against 7 |

The Miller fault patched the OTA's schematic until the OTA was drawn. Once the filter simulates the OTA's layout, a patch of its schematic reaches no bench, so the fault now patches tools/ota_layout.py and rebuilds the layout. Until the OTA was drawn the damping fault failed model_agreement by -13.60 to -12.33 dB over the three corners (run of 875042c), because integrator 3 is then undamped rather than damped half a period late. Other wrong dividers tried on the logic testbench, and the one it misses, are listed in doc/design_review.rst.

## Commands

`make response`, `make model`, `make test`, `make crossings`, `make drift` and `make longruns` first set up what they need, so they also run on a fresh clone with HOME empty. They fail when ngspice, signoff, Icarus Verilog (iverilog, vvp), Verilator, Yosys, OpenROAD or the kit under `$PDK_ROOT` (default /opt/pdk) is missing. They install the Python packages of requirements.txt (numpy, scipy, matplotlib, pytest and klayout) into a virtual environment in build/venv, whose bin/ goes first on PATH for the benches' own scripts too. They draw the layouts of the array, the OTA and the transmission gate, build/caparray.gds, build/ota.gds and build/tgate.gds, build the divider's RTL for d_cosim with Verilator (build/cosim/clkdiv_cosim.so), and run the stock OpenROAD flow on the divider once its sources change, whose routed netlist tools/cells_spice.py turns into build/clkdiv_cells.spice for the clock path bench.

The typical response, the main job:

    make response

The model bench at tt, which prints the noise estimate, the agreement with the transistors and the ripple:

    make model

The layouts of the capacitor array, the OTA and the transmission gate, build/caparray.gds, build/ota.gds and build/tgate.gds, and their pictures:

    make layout
    make doc/caparray.png doc/ota.png doc/tgate.png

The divider's testbench in Icarus (four seeds of 25,000 clock periods), and the stock OpenROAD flow on the divider with its routing violations and its slacks at the slow and fast Liberty corners with a 5% derate:

    make logic
    make flow

The tests, as CI runs them (pytest, then `signoff run` on every configuration in signoff/, then the pending list):

    make test

`.ci/run` installs make and python3-venv where they are missing, gives the run a temporary HOME where HOME is empty or read-only, and runs `make test`.

The datasheet's plots, from a finished `signoff run signoff/filter.toml` and a finished `make longruns` (the modes plot takes the div-2 response from the latter), each carrying the names of those runs:

    make plots RUN="clean-clone CI run of COMMIT; make longruns on COMMIT"

The table of electrical characteristics in doc/datasheet.md, from the same run:

    python3 tools/characteristics.py build/signoff/filter/spec/values.csv

Every testbench that a locked row uses, except the two trim benches, and the level shifter's and the clock path's testbenches, at the five crossings of the supply, temperature and passive ranges and at the level shifter's hard case (ss MOS, 3.6 V, -40 C, vdd_core 1.08 V), outside CI, with the results in doc/crossings.md (JOBS sets how many runs share the cores, 2 by default):

    make crossings JOBS=2

The trimmed offset from -40 to 85 C on three mismatch samples, each trimmed at 3.3 V and 27 C and then run again from power-up at five temperatures with the chosen code, outside CI, with the results in doc/drift.md:

    make drift JOBS=2

The second cutoff's response, the trim steps and the clock path on the divider's standard cells, which the sign-off in CI has no room for, at the corners that their rows name, outside CI, with the results in doc/longruns.md:

    make longruns JOBS=2

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 (with XSPICE and d_cosim), Icarus Verilog 13, Verilator 5, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/filter.toml` runs every bench at the corners and mismatch samples that the locked rows name and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

The kit's DRC deck, which the sign-off runs on every drawn block, checks LU.b (a substrate tie within 20 um of N+ active) and the wide-line spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR. The project writes no script of its own for these rules, because it writes no check that the sign-off makes (doc/design_review.rst, Repairs after the first cut). The layout script draws wide-line spacing and any substrate ties correctly by construction.

## Layout of the project

| Path | Contents |
|---|---|
| rtl/ | clkdiv.sv, the clock divider |
| flow/ | the stock OpenROAD flow's configuration and SDC for the divider, and run.sh, which runs it and times the routed result |
| design/ | one SPICE subcircuit a block: ota, tgate, clockgen, levelshift, bias, trim, caparray (written by tools/caparray.py), ladder (the array and the integrators' switches), lowpass |
| benches/ | ngspice testbenches, and the divider's Icarus testbench (clkdiv_tb.sv, run by clkdiv_logic.sh); include/filter_bench.inc holds the supplies, agnd, clock, reset and ADC load of the whole-filter benches, include/clkdiv_cosim.spice the divider's d_cosim wrapper and include/clkdiv_ports.sv its port vectors for Verilator |
| haiku_ladder/ | Python: capacitor counts from the netlist, the ideal z-domain response, the z-domain model with its noise sources (model.py) and its bench (modelbench.py), the waveform reader, the DFT and Welch figures, the stability log check, the production trim search and the trim benches, with the drift bench |
| signoff/ | filter.toml, the locked filter.limits.toml, caparray.toml, ota.toml and tgate.toml for the drawn array, OTA and transmission gate, and the pending list |
| crossings/ | crossings.toml, the testbenches of the locked rows and the level shifter's at the five crossings of the ranges and the shifter's hard case, with bars 15% inside each limit (not run by CI) |
| drift/ | drift.toml, the trimmed offset at five temperatures from -40 to 85 C after a trim at 27 C, on three mismatch samples (not run by CI) |
| longruns/ | longruns.toml, the second cutoff's response, the trim steps and the clock path on standard cells at the specification's corners (not run by CI) |
| tools/ | the array's netlist generator, the layout scripts of the array, the OTA and the transmission gate, and their pictures (layout_plot.py); the datasheet's table (characteristics.py) and plots (datasheet_plots.py); cells_spice.py, which writes a gate-level netlist of the kit's standard cells as a SPICE subcircuit |
| tests/ | pytest cases, cases/ with the project's own inputs, faults/ with the planted faults |
| doc/ | datasheet.md with its plots, design_review.rst, crossings.md, drift.md and notes/ on each design failure met |
