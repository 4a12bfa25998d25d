# haiku-ladder datasheet

haiku-ladder is a third-order elliptic switched-capacitor lowpass for the readout channel of a sensor chip on IHP SG13G2, placed between the sensor front end and the ADC. Its cutoff is 1 kHz at a 10 kHz clock and its transmission zero lies near 2.97 kHz. It is designed from an elliptic prototype with 0.1 dB of passband ripple; the ideal response of its capacitor counts ripples 0.39 dB from DC to 900 Hz (see Design). It runs from 3.0 to 3.6 V over -40 to 85 C and is built from sg13_hv transistors and cap_cmim capacitors.

## Design

The filter is an LDI leapfrog simulation of a doubly terminated LC ladder, prewarped to 6180.3 rad/s and scaled for 0 dB at DC and equal integrator swings. Three stray-insensitive integrators work on two non-overlapping phases, single-ended about agnd. Integrators 1 and 3 transfer in phase 1 and integrator 2 in phase 2, so every loop is delay-free. Both terminations are pre-distorted to g = 1.15 to make up for their half-sample delay. The single-ended circuit damps each end integrator through its own output without delay, and the review of the plan found that with the integrating capacitors that the specification names no termination weight brings the ripple below 0.23 dB, so the prototype's 0.1 dB is out of reach. The ideal response of the counts below ripples 0.39 dB from DC to 900 Hz, from -0.11 dB at 430 Hz to +0.28 dB at 880 Hz (model_response.csv of the model bench at tt in the clean-clone CI run of commit 07a68dd). The stretch row ripple judges that figure over 200 mismatch draws.

Every capacitor is a whole number of one 132 fF unit (cap_cmim, 9.33 um square). The counts were chosen by a search for the gain at 100 Hz, the notch and the three attenuations of the ideal response:

| Integrator | Integrating | Inputs | Damping | Feed-through |
|---|---|---|---|---|
| 1 | Ck1 = 24 | Cin = 20, C12 = 17 | Cd1 = 15 | Cx13 = 2 |
| 2 | Ck2 = 45 | C21 = 23, C23 = 15 | | |
| 3 | Ck3 = 24 | C32 = 25 | Cd3 = 15 | Cx31 = 5 |

The 230 units are drawn in three common-centroid groups with a ring of dummies (doc/caparray.png).

Each integrator has a two-stage Miller OTA with an NMOS input pair of 40/10 um devices, 24 pF of Miller capacitance and a 39 kohm rppd nulling resistor. The OTA's bias mirror sees its reference through a 10 Mohm rhigh, 4 pF lowpass, which a fast-start bypass shorts after power-up until the filter's node is near its final voltage. The OTA outputs carry 20, 20 and 15 pF of cap_cmim, beside the ADC's 5 pF on the output. These measures narrow the band of OTA noise that the switched capacitors sample and hold the noise 15% inside its limit at every crossing of the ranges (doc/notes/ota-noise-margin.md). A beta-multiplier reference with a start-up circuit biases the OTAs, a cross-coupled NOR generator makes the two phases and their early copies from the clock, and every switch is a CMOS transmission gate. The top-plate switches open on the early phases.

A 5-bit capacitive trim injects charge at integrator 3's summing node once a period. Its bits are pins, and a production test picks the code from one measurement of the output offset at code 0.

### Clock path and second cutoff

The clock reaches the phase generator through a divider and a level shifter. The divider (rtl/clkdiv.sv) is synthesised on the kit's 1.2 V standard cells and passes clk while div is low, or clk/2 at 50% duty while div is high. The response depends only on f/fs, so with div high the same capacitors give a 500 Hz cutoff with the notch near 1.49 kHz. div and rst_n each pass two flip-flops clocked by clk, and the select changes on a falling edge of clk while the divided clock is low, so no phase of the divider's output is shorter than half a clock period. rst_n returns the select to clk through the same switch-over, and the divide-by-2 register stops only after it. The level shifter (design/levelshift.spice) brings the divider's output from vdd_core to vdd with cross-coupled sg13_hv PMOS loads and edges of 7 to 19 ns, like the phase generator's own.

| Mode | div | Clock of the filter | Cutoff | Notch |
|---|---|---|---|---|
| normal | low | clk, 10 kHz | 1 kHz | 2.97 kHz |
| second cutoff | high | clk/2, 5 kHz | 500 Hz | 1.49 kHz |

In `make longruns` on commit 913d54c, with the OTA and the transmission gates extracted, the filter with div high came within 0.013 dB of the ideal response of the counts at 500 Hz, and attenuated 1.25, 1.75 and 2.25 kHz by 31.9, 37.9 and 33.9 dB against 50 Hz, at tt and ff_hot alike (div-2 response bench). Through mode changes and resets at moments unrelated to the clock, no phase was shorter than 49.65 us at any corner (clock path bench). These runs are outside CI (doc/longruns.md).

A change of div reaches the filter's clock 2.5 to 3.5 clock periods later, at a falling edge of clk (the latency that the logic testbench allows). The filter then settles with its own time constants, the slowest about 0.45 ms in the normal mode and 0.89 ms in the second; the response benches allow 4 ms and 8 ms. rst_n must be held low over at least three rising edges of clk at power-up. Until then the divider's output is undefined and the filter's phases must not be relied on.

## Pins

| Pin | Type | Function |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground |
| vdd_core | supply | 1.08 to 1.32 V, the divider's standard cells and the level shifter's input side |
| agnd | analog input | analog ground at vdd/2, from outside the IP |
| clk | digital input, vdd_core | 10 kHz clock, phase 1 while the divider's output is high |
| rst_n | digital input, vdd_core | reset, active low, asynchronous to clk |
| div | digital input, vdd_core | high for the second cutoff (clock divided by two), asynchronous to clk |
| in | analog input | signal about agnd |
| out | analog output | filtered signal about agnd, valid at the end of phase 2 (the end of each clock-low half) |
| trim0 to trim3 | digital inputs | trim magnitude, trim0 the least significant bit |
| trim4 | digital input | trim sign, high for a negative code, which lowers the output |

The trim pins are static levels at vdd or vss. clk, rst_n and div are vdd_core levels from the chip's digital side.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 3.0 | 3.3 | 3.6 | V |
| Supply vdd_core | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock frequency | | 10 | | kHz |
| rst_n low at power-up | 3 | | | clock periods |
| agnd | | vdd/2 | | V |
| Input swing | | | 1 | Vpp |
| Load on out (ADC sampling capacitor) | | 5 | | pF |

The benches drive agnd through 100 ohm and in through 1 kohm. clk, rst_n and div come from ideal sources at vdd_core levels with 20 ns edges. In every whole-filter bench the divider's RTL runs through ngspice's d_cosim and Verilator, whose output bridge drives the level shifter with 2 ns edges; the clock-path bench runs the divider's routed netlist on the kit's standard-cell SPICE instead. rst_n is held low for the first 430 us. Verilator starts the divider's registers at 0, so the filter's clock runs from the first edge at 50 us.

## Electrical characteristics

Every figure below comes from the clean-clone CI run of commit 07a68dd (`signoff run signoff/filter.toml` inside `.ci/run`, 2026-12-25, 8 cores, empty HOME), in which every row was met and the sign-off's verdict was SIGNOFF PASS. The second cutoff's rows, the trim steps and the clock path are not in it: they run under `make longruns`, and Clock path and second cutoff gives their figures. The table is generated by tools/characteristics.py from that run's build/signoff/filter/spec/values.csv and pasted here unchanged; it gives every row at every corner and mismatch sample that the row names. The rows from "Each OTA's output at its operating point" on are the project's own checks, which the specification does not list; the rows before them are the specification's. The rows that begin "held" at the end repeat figures of the specification's rows against the design's own margin, 15% inside each limit.

The View column says what was simulated:
- OTA, switches and array extracted: the capacitor array, the OTAs and the transmission gates from their drawn layouts, extracted by Magic (capacitance only), the level shifter, clock generator, bias and trim cell from their SPICE netlists, 10 fF from every node to ground as a numerical aid, and the divider's RTL through d_cosim and Verilator;
- switches and array extracted: the clocks testbench, whose load on the phases is the extracted ladder;
- RTL in Icarus: the divider's logic testbench;
- routed divider, standard-cell Liberty: the stock OpenROAD flow's routed divider, timed by OpenSTA one Liberty corner at a time;
- schematic: the block's own testbench on its SPICE netlist, with no layout;
- model: the z-domain model of haiku_ladder/model.py, whose OTA gains, offsets, summing-node strays and noise densities come from block simulations of the same corner in the same run;
- model against transistors, OTA, switches and array extracted: the model's figure minus the transistors' figure from the same run.

The output noise is an estimate: ngspice has no periodic noise analysis and its devices are silent in a transient, so the model adds the kT/C of every switched capacitor in each phase to each OTA's input noise density from .noise, folded over the OTA's closed-loop bandwidth in both phases. At ff_hot the estimate, 120.05 uV, is 20% inside its limit of 150 uV, and at the six crossings of the ranges it stays at or below 120.66 uV (doc/crossings.md).

| Parameter | Where | Limit | Value | Unit | View |
|---|---|---|---|---|---|
| Passband gain at 100 Hz, typical corner | tt | -0.5 to 0.5 | -0.0066 | dB | OTA, switches and array extracted |
| Gain at 1 kHz against the ideal z-domain response of the chosen ratios | tt | -0.5 to 0.5 | 0.0257 | dB | OTA, switches and array extracted |
| Gain at 1 kHz against the ideal z-domain response of the chosen ratios | ss_cold | -0.5 to 0.5 | 0.0318 | dB | OTA, switches and array extracted |
| Gain at 1 kHz against the ideal z-domain response of the chosen ratios | ff_hot | -0.5 to 0.5 | 0.0211 | dB | OTA, switches and array extracted |
| Attenuation at 2.5 kHz relative to 100 Hz | tt | at least 25 | 31.6428 | dB | OTA, switches and array extracted |
| Attenuation at 2.5 kHz relative to 100 Hz | ss_cold | at least 25 | 31.527 | dB | OTA, switches and array extracted |
| Attenuation at 2.5 kHz relative to 100 Hz | ff_hot | at least 25 | 31.7387 | dB | OTA, switches and array extracted |
| Attenuation at 3.5 kHz relative to 100 Hz | tt | at least 25 | 38.0002 | dB | OTA, switches and array extracted |
| Attenuation at 3.5 kHz relative to 100 Hz | ss_cold | at least 25 | 37.9926 | dB | OTA, switches and array extracted |
| Attenuation at 3.5 kHz relative to 100 Hz | ff_hot | at least 25 | 37.9889 | dB | OTA, switches and array extracted |
| Attenuation at 4.5 kHz relative to 100 Hz | tt | at least 25 | 33.8472 | dB | OTA, switches and array extracted |
| Attenuation at 4.5 kHz relative to 100 Hz | ss_cold | at least 25 | 33.8235 | dB | OTA, switches and array extracted |
| Attenuation at 4.5 kHz relative to 100 Hz | ff_hot | at least 25 | 33.8569 | dB | OTA, switches and array extracted |
| THD for a 1 Vpp 200 Hz input | ss_cold | at most -60 | -96.9004 | dB | OTA, switches and array extracted |
| THD for a 1 Vpp 200 Hz input | ff_hot | at most -60 | -100.7518 | dB | OTA, switches and array extracted |
| Output offset before trim at 3.3 V and 27 C, reported only | tt sample 1 | reported only | -2.746 | mV | OTA, switches and array extracted |
| Output offset before trim at 3.3 V and 27 C, reported only | tt sample 2 | reported only | 0.188 | mV | OTA, switches and array extracted |
| Output offset before trim at 3.3 V and 27 C, reported only | tt sample 3 | reported only | 1.08 | mV | OTA, switches and array extracted |
| Output offset before trim at 3.3 V and 27 C, reported only | tt sample 4 | reported only | -0.964 | mV | OTA, switches and array extracted |
| Output offset before trim at 3.3 V and 27 C, reported only | tt sample 5 | reported only | -2.468 | mV | OTA, switches and array extracted |
| Output offset before trim at 3.3 V and 27 C, reported only | tt sample 6 | reported only | 2.204 | mV | OTA, switches and array extracted |
| Output offset before trim at 3.3 V and 27 C, reported only | tt sample 7 | reported only | 2.589 | mV | OTA, switches and array extracted |
| Output offset before trim at 3.3 V and 27 C, reported only | tt sample 8 | reported only | 2.793 | mV | OTA, switches and array extracted |
| Output offset before trim at 3.3 V and 27 C, reported only | tt sample 9 | reported only | 0.151 | mV | OTA, switches and array extracted |
| Output offset before trim at 3.3 V and 27 C, reported only | tt sample 10 | reported only | -1.948 | mV | OTA, switches and array extracted |
| Output offset after trim at 3.3 V and 27 C, every mismatch sample | tt sample 1 | -3 to 3 | 0.537 | mV | OTA, switches and array extracted |
| Output offset after trim at 3.3 V and 27 C, every mismatch sample | tt sample 2 | -3 to 3 | 0.191 | mV | OTA, switches and array extracted |
| Output offset after trim at 3.3 V and 27 C, every mismatch sample | tt sample 3 | -3 to 3 | -0.542 | mV | OTA, switches and array extracted |
| Output offset after trim at 3.3 V and 27 C, every mismatch sample | tt sample 4 | -3 to 3 | 0.678 | mV | OTA, switches and array extracted |
| Output offset after trim at 3.3 V and 27 C, every mismatch sample | tt sample 5 | -3 to 3 | 0.809 | mV | OTA, switches and array extracted |
| Output offset after trim at 3.3 V and 27 C, every mismatch sample | tt sample 6 | -3 to 3 | 0.57 | mV | OTA, switches and array extracted |
| Output offset after trim at 3.3 V and 27 C, every mismatch sample | tt sample 7 | -3 to 3 | -0.713 | mV | OTA, switches and array extracted |
| Output offset after trim at 3.3 V and 27 C, every mismatch sample | tt sample 8 | -3 to 3 | -0.463 | mV | OTA, switches and array extracted |
| Output offset after trim at 3.3 V and 27 C, every mismatch sample | tt sample 9 | -3 to 3 | 0.163 | mV | OTA, switches and array extracted |
| Output offset after trim at 3.3 V and 27 C, every mismatch sample | tt sample 10 | -3 to 3 | -0.298 | mV | OTA, switches and array extracted |
| Integrated output noise to 5 kHz, the model's estimate with OTA noise from .noise | tt | at most 150 | 102.6 | uV | model |
| Integrated output noise to 5 kHz, the model's estimate with OTA noise from .noise | ss_cold | at most 150 | 86.35 | uV | model |
| Integrated output noise to 5 kHz, the model's estimate with OTA noise from .noise | ff_hot | at most 150 | 120.05 | uV | model |
| Phase margin of OTA 1 with its integrator load | tt | at least 55 | 83.1581 | deg | OTA, switches and array extracted |
| Phase margin of OTA 1 with its integrator load | ss_cold | at least 55 | 85.2498 | deg | OTA, switches and array extracted |
| Phase margin of OTA 1 with its integrator load | ff_hot | at least 55 | 81.2667 | deg | OTA, switches and array extracted |
| Phase margin of OTA 2 with its integrator load | tt | at least 55 | 78.7414 | deg | OTA, switches and array extracted |
| Phase margin of OTA 2 with its integrator load | ss_cold | at least 55 | 81.1336 | deg | OTA, switches and array extracted |
| Phase margin of OTA 2 with its integrator load | ff_hot | at least 55 | 76.5962 | deg | OTA, switches and array extracted |
| Phase margin of OTA 3 with its integrator load | tt | at least 55 | 83.8798 | deg | OTA, switches and array extracted |
| Phase margin of OTA 3 with its integrator load | ss_cold | at least 55 | 85.4796 | deg | OTA, switches and array extracted |
| Phase margin of OTA 3 with its integrator load | ff_hot | at least 55 | 82.1557 | deg | OTA, switches and array extracted |
| Bias reference current after a slow and a fast supply ramp | tt | at least 0.5 | 1.00337 | uA | schematic |
| Bias reference current after a slow and a fast supply ramp | ss_cold | at least 0.5 | 0.74766 | uA | schematic |
| Bias reference current after a slow and a fast supply ramp | ff_hot | at least 0.5 | 1.32733 | uA | schematic |
| Bias start-up time after the supply reaches 90% | tt | at most 100 | 0.254532 | us | schematic |
| Bias start-up time after the supply reaches 90% | ss_cold | at most 100 | 0.305196 | us | schematic |
| Bias start-up time after the supply reaches 90% | ff_hot | at most 100 | 0.218112 | us | schematic |
| Supply power at 3.3 V and 27 C | tt | at most 0.5 | 0.112229 | mW | OTA, switches and array extracted |
| Model gain at 1 kHz minus the transistors' gain at 1 kHz | tt | -0.3 to 0.3 | -0.0278 | dB | model against transistors, OTA, switches and array extracted |
| Model gain at 1 kHz minus the transistors' gain at 1 kHz | ss_cold | -0.3 to 0.3 | -0.0323 | dB | model against transistors, OTA, switches and array extracted |
| Model gain at 1 kHz minus the transistors' gain at 1 kHz | ff_hot | -0.3 to 0.3 | -0.0235 | dB | model against transistors, OTA, switches and array extracted |
| Passband ripple from DC to 900 Hz in the model, worst of 200 capacitor-ratio mismatch draws | tt | at most 0.5 | 0.3894 | dB | model |
| Passband ripple from DC to 900 Hz in the model, worst of 200 capacitor-ratio mismatch draws | ss_cold | at most 0.5 | 0.3894 | dB | model |
| Passband ripple from DC to 900 Hz in the model, worst of 200 capacitor-ratio mismatch draws | ff_hot | at most 0.5 | 0.3894 | dB | model |
| Each OTA's output at its operating point in the stability bench, from agnd | tt | -50 to 50 | -0.000498278 | mV | OTA, switches and array extracted |
| Each OTA's output at its operating point in the stability bench, from agnd | ss_cold | -50 to 50 | -0.00108807 | mV | OTA, switches and array extracted |
| Each OTA's output at its operating point in the stability bench, from agnd | ff_hot | -50 to 50 | -0.000220942 | mV | OTA, switches and array extracted |
| Each phase's operating point in the stability bench converged by Newton, gmin or source stepping, not by the transient fallback | tt | 1 to 1 | 1.0 | flag | OTA, switches and array extracted |
| Each phase's operating point in the stability bench converged by Newton, gmin or source stepping, not by the transient fallback | ss_cold | 1 to 1 | 1.0 | flag | OTA, switches and array extracted |
| Each phase's operating point in the stability bench converged by Newton, gmin or source stepping, not by the transient fallback | ff_hot | 1 to 1 | 1.0 | flag | OTA, switches and array extracted |
| How far the worst summing-node stray of the model bench's fixtures lies outside 0 to 1 pF (with the whole-filter shunt's own share in its second run) | tt | at most 0 | 0.0 | fF | model |
| How far the worst summing-node stray of the model bench's fixtures lies outside 0 to 1 pF (with the whole-filter shunt's own share in its second run) | ss_cold | at most 0 | 0.0 | fF | model |
| How far the worst summing-node stray of the model bench's fixtures lies outside 0 to 1 pF (with the whole-filter shunt's own share in its second run) | ff_hot | at most 0 | 0.0 | fF | model |
| Non-overlap gap between the phases, both ways | tt | 100 to 500 | 229.1 | ns | switches and array extracted |
| Non-overlap gap between the phases, both ways | ss_cold | 100 to 500 | 229.7 | ns | switches and array extracted |
| Non-overlap gap between the phases, both ways | ff_hot | 100 to 500 | 221.1 | ns | switches and array extracted |
| Welch estimate of the model's long-record output noise against its analytic total, 1 Hz to 5 kHz | tt | -5 to 5 | 0.02 | % | model |
| Welch estimate of the model's long-record output noise against its analytic total, 1 Hz to 5 kHz | ss_cold | -5 to 5 | 0.01 | % | model |
| Welch estimate of the model's long-record output noise against its analytic total, 1 Hz to 5 kHz | ff_hot | -5 to 5 | 0.01 | % | model |
| Model against transistors: gain from a tone at each OTA's input to the output, worst of the three OTAs | tt | -0.5 to 0.5 | 0.0954 | dB | model against transistors, OTA, switches and array extracted |
| Model against transistors: gain from a tone at each OTA's input to the output, worst of the three OTAs | ss_cold | -0.5 to 0.5 | 0.096 | dB | model against transistors, OTA, switches and array extracted |
| Model against transistors: gain from a tone at each OTA's input to the output, worst of the three OTAs | ff_hot | -0.5 to 0.5 | 0.0903 | dB | model against transistors, OTA, switches and array extracted |
| Lead of each early phase's falling edge over its main phase's | tt | 20 to 100 | 48.8 | ns | switches and array extracted |
| Lead of each early phase's falling edge over its main phase's | ss_cold | 20 to 100 | 48.0 | ns | switches and array extracted |
| Lead of each early phase's falling edge over its main phase's | ff_hot | 20 to 100 | 48.5 | ns | switches and array extracted |
| Detailed routing violations of the clock divider after the stock flow | tt | at most 0 | 0.0 | count | routed divider, standard-cell Liberty |
| Worst setup slack of the routed clock divider, slow Liberty (1.08 V, 125 C), 5% derate | tt | at least 0 | 49999.1561 | ns | routed divider, standard-cell Liberty |
| Worst hold slack of the routed clock divider, slow Liberty (1.08 V, 125 C), 5% derate | tt | at least 0 | 0.2928 | ns | routed divider, standard-cell Liberty |
| Worst setup slack of the routed clock divider, fast Liberty (1.32 V, -40 C), 5% derate | tt | at least 0 | 49999.68 | ns | routed divider, standard-cell Liberty |
| Worst hold slack of the routed clock divider, fast Liberty (1.32 V, -40 C), 5% derate | tt | at least 0 | 0.1238 | ns | routed divider, standard-cell Liberty |
| Clock divider's testbench in Icarus: phases of clk_out shorter than half a clock period, and a wrong ratio, duty or level once a switch-over has had its latency | tt | at most 0 | 0.0 | count | RTL in Icarus |
| Clock divider's testbench in Icarus: X or Z on clk_out after rst_n first rises | tt | at most 0 | 0.0 | count | RTL in Icarus |
| Level shifter's rising delay from in to out, at most 200 ns, which the delay reaches only as the pull-downs near the loads' strength | tt | at most 200 | 62.0 | ns | schematic |
| Level shifter's rising delay from in to out, at most 200 ns, which the delay reaches only as the pull-downs near the loads' strength | ss_cold | at most 200 | 59.4 | ns | schematic |
| Level shifter's rising delay from in to out, at most 200 ns, which the delay reaches only as the pull-downs near the loads' strength | ff_hot | at most 200 | 64.4 | ns | schematic |
| Level shifter's falling delay from in to out, at most 200 ns as for the rising edge | tt | at most 200 | 42.2 | ns | schematic |
| Level shifter's falling delay from in to out, at most 200 ns as for the rising edge | ss_cold | at most 200 | 48.6 | ns | schematic |
| Level shifter's falling delay from in to out, at most 200 ns as for the rising edge | ff_hot | at most 200 | 40.8 | ns | schematic |
| Level shifter's output high time minus its input high time, within 100 ns, 0.2% of a 50 us phase | tt | -100 to 100 | -19.8 | ns | schematic |
| Level shifter's output high time minus its input high time, within 100 ns, 0.2% of a 50 us phase | ss_cold | -100 to 100 | -10.8 | ns | schematic |
| Level shifter's output high time minus its input high time, within 100 ns, 0.2% of a 50 us phase | ff_hot | -100 to 100 | -23.6 | ns | schematic |
| 10-90% rise of the level shifter's output, 3 to 30 ns about the clock generator's 10 ns edges (fast edges stop the filter's transients, slow ones draw crossbar current) | tt | 3 to 30 | 14.0 | ns | schematic |
| 10-90% rise of the level shifter's output, 3 to 30 ns about the clock generator's 10 ns edges (fast edges stop the filter's transients, slow ones draw crossbar current) | ss_cold | 3 to 30 | 11.9 | ns | schematic |
| 10-90% rise of the level shifter's output, 3 to 30 ns about the clock generator's 10 ns edges (fast edges stop the filter's transients, slow ones draw crossbar current) | ff_hot | 3 to 30 | 15.9 | ns | schematic |
| 10-90% fall of the level shifter's output, 3 to 30 ns as for the rise | tt | 3 to 30 | 10.1 | ns | schematic |
| 10-90% fall of the level shifter's output, 3 to 30 ns as for the rise | ss_cold | 3 to 30 | 8.2 | ns | schematic |
| 10-90% fall of the level shifter's output, 3 to 30 ns as for the rise | ff_hot | 3 to 30 | 12.1 | ns | schematic |
| Level shifter's current from vdd and vdd_core in either settled state, leakage only | tt | at most 1000 | 1.798173 | pA | schematic |
| Level shifter's current from vdd and vdd_core in either settled state, leakage only | ss_cold | at most 1000 | 0.0175919 | pA | schematic |
| Level shifter's current from vdd and vdd_core in either settled state, leakage only | ff_hot | at most 1000 | 126.649 | pA | schematic |
| Noise estimate held 15% inside the specification's 150 uV | tt | at most 127.5 | 102.6 | uV | model |
| Noise estimate held 15% inside the specification's 150 uV | ss_cold | at most 127.5 | 86.35 | uV | model |
| Noise estimate held 15% inside the specification's 150 uV | ff_hot | at most 127.5 | 120.05 | uV | model |
| Phase margin of OTA 1 held 10 deg above the specification's 55 deg | tt | at least 65 | 83.1581 | deg | OTA, switches and array extracted |
| Phase margin of OTA 1 held 10 deg above the specification's 55 deg | ss_cold | at least 65 | 85.2498 | deg | OTA, switches and array extracted |
| Phase margin of OTA 1 held 10 deg above the specification's 55 deg | ff_hot | at least 65 | 81.2667 | deg | OTA, switches and array extracted |
| Phase margin of OTA 2 held 10 deg above the specification's 55 deg | tt | at least 65 | 78.7414 | deg | OTA, switches and array extracted |
| Phase margin of OTA 2 held 10 deg above the specification's 55 deg | ss_cold | at least 65 | 81.1336 | deg | OTA, switches and array extracted |
| Phase margin of OTA 2 held 10 deg above the specification's 55 deg | ff_hot | at least 65 | 76.5962 | deg | OTA, switches and array extracted |
| Phase margin of OTA 3 held 10 deg above the specification's 55 deg | tt | at least 65 | 83.8798 | deg | OTA, switches and array extracted |
| Phase margin of OTA 3 held 10 deg above the specification's 55 deg | ss_cold | at least 65 | 85.4796 | deg | OTA, switches and array extracted |
| Phase margin of OTA 3 held 10 deg above the specification's 55 deg | ff_hot | at least 65 | 82.1557 | deg | OTA, switches and array extracted |
| Attenuation at 2.5 kHz held 5 dB above the specification's 25 dB | tt | at least 30 | 31.6428 | dB | OTA, switches and array extracted |
| Attenuation at 2.5 kHz held 5 dB above the specification's 25 dB | ss_cold | at least 30 | 31.527 | dB | OTA, switches and array extracted |
| Attenuation at 2.5 kHz held 5 dB above the specification's 25 dB | ff_hot | at least 30 | 31.7387 | dB | OTA, switches and array extracted |
| Attenuation at 3.5 kHz held 5 dB above the specification's 25 dB | tt | at least 30 | 38.0002 | dB | OTA, switches and array extracted |
| Attenuation at 3.5 kHz held 5 dB above the specification's 25 dB | ss_cold | at least 30 | 37.9926 | dB | OTA, switches and array extracted |
| Attenuation at 3.5 kHz held 5 dB above the specification's 25 dB | ff_hot | at least 30 | 37.9889 | dB | OTA, switches and array extracted |
| Attenuation at 4.5 kHz held 5 dB above the specification's 25 dB | tt | at least 30 | 33.8472 | dB | OTA, switches and array extracted |
| Attenuation at 4.5 kHz held 5 dB above the specification's 25 dB | ss_cold | at least 30 | 33.8235 | dB | OTA, switches and array extracted |
| Attenuation at 4.5 kHz held 5 dB above the specification's 25 dB | ff_hot | at least 30 | 33.8569 | dB | OTA, switches and array extracted |
| THD held 30 dB below the specification's -60 dB | ss_cold | at most -90 | -96.9004 | dB | OTA, switches and array extracted |
| THD held 30 dB below the specification's -60 dB | ff_hot | at most -90 | -100.7518 | dB | OTA, switches and array extracted |
| Supply power held to 0.2 mW, against the specification's 0.5 mW | tt | at most 0.2 | 0.112229 | mW | OTA, switches and array extracted |

### Noise budget

The same run's model bench split each corner's estimate into its sources (uV rms at the output, 1 Hz to 5 kHz):

| Corner | kT/C of the switched capacitors | OTAs | Analytic total | Welch estimate of the long record |
|---|---|---|---|---|
| tt | 77.22 | 67.53 | 102.58 | 102.60 |
| ss_cold | 64.88 | 56.97 | 86.34 | 86.35 |
| ff_hot | 88.92 | 80.62 | 120.03 | 120.05 |

The two parts add in power. The OTAs' share is the output stage's and the nulling resistor's noise above the loop's crossover, which the switches sample, and the flicker noise of the input pair and its mirror load in the band. At the crossing where the noise is highest, ss MOS at 3.0 V and 85 C with bcs capacitors, kT/C is 88.92 uV and the OTAs 81.55 uV, 120.66 uV in all (doc/crossings.md).

### Offset trim

The trim's least significant bit moves the output by 1.638 mV at tt (trim_steps bench under `make longruns` on commit 913d54c), so codes -15 to +15 cover -24.54 to +24.52 mV. Each bit alone and codes +15 and -15 fall within 0.047 mV of their nominal shift. In the ten mismatch samples of the CI run the untrimmed offset spans -2.75 to +2.79 mV and the trimmed offset -0.71 to +0.81 mV; the production search picks the code from one measurement at code 0. The samples keep their seeds, but their draws differ from the runs before the OTA was drawn, because the extracted OTA has one device a finger. After the trim at 27 C the offset stays within 0.60 mV of zero from -40 to 85 C on three samples (doc/drift.md).

### Power and area

The supply power at 3.3 V and 27 C is 0.1122 mW (power bench of the same run), 34.0 uA from vdd, with the level shifter and the clock running. The divider's own draw from vdd_core is not in this figure; in the whole-filter benches it runs as RTL. The design before its repair for margin drew 0.1008 mW (clean-clone CI run of b43b3ac). The difference, about 3.4 uA, is the weak pull-ups of the three fast-start bypasses, which are the only new paths from vdd to vss. Three blocks are drawn: the capacitor array, 55,987 um2 (370.5 um by 151.1 um), the OTA, 39,655 um2 (224.6 um by 176.6 um, of which its thirteen MIM plates take 18,737 um2), and the transmission gate, 16.0 um2 (2.37 um by 6.75 um). The array, three OTAs and 26 gates come to 175,368 um2 before placement. The clock generator, level shifter, bias, trim cell and the output loads on v1, v2 and out are not drawn, so the IP's whole area is not known yet. The routed divider's core is 59.5 um by 56.7 um at 16% utilisation (doc/notes/clkdiv-flow.md). The MIM alone, from the netlists' drawn sizes, is about 126,000 um2:

| Capacitors | Each | MIM area |
|---|---|---|
| Miller capacitors, three OTAs | 24 pF, twelve 2 pF plates | 48,200 um2 |
| Output loads on v1, v2 and out | 20, 20 and 15 pF | 36,600 um2 |
| The array's 361 sites, 230 units and 131 dummies | 132 fF | 31,400 um2 |
| Bias filters, three OTAs | 4 pF | 8,000 um2 |
| Clock generator's delay capacitors | 1.2 and 0.19 pF, two each | 2,100 um2 |
| Trim | 3.85 fF, 15 units | 36 um2 |

## Curves

Each plot is drawn by tools/datasheet_plots.py (`make plots RUN=...`) from the clean-clone CI run of commit 07a68dd, whose name it carries in its corner. The modes plot takes its div-high tones from `make longruns` on commit 913d54c, which its label names as well.

![Magnitude response](response.png)

The magnitude response: the transistors' tones at 100 Hz, 1 kHz, 2.5, 3.5 and 4.5 kHz at each corner (response bench), the ideal z-domain response of the capacitor counts, and the model with each corner's parameters.

![Magnitude response in both modes](modes.png)

Both modes: the ideal response of the counts at a 10 kHz and a 5 kHz clock, with the transistors' tones of the response bench (div low, three corners) and of the div-2 response bench (div high, tt and ff_hot, tones at 50 Hz, 500 Hz, 1.25, 1.75 and 2.25 kHz).

![Output noise density](noise.png)

The model's output noise density at each corner, the Welch estimate of a long seeded record against the analytic sum of each source's transfer function. In the lowest bins, 1 to 2 Hz, the Welch estimate reads below the analytic curve, because each segment's mean is removed before its Hann window and the window's main lobe reaches two bins from DC; the two totals to 5 kHz agree within 0.06%.

![Output spectrum for THD](thd.png)

The output spectrum of a 1 Vpp 200 Hz input over 100 samples at the end of phase 2, at ss_cold and ff_hot (thd bench).

![Offset before and after trim](offset.png)

The output offset of each of the ten mismatch samples at 3.3 V and 27 C, before trim and at the code that the production search picked (trim bench).

![Capacitor array layout](caparray.png)

The drawn capacitor array, 230 units of 132 fF in three common-centroid groups with a ring of dummies, rendered by tools/layout_plot.py from build/caparray.gds.

![OTA layout](ota.png)

The drawn OTA, rendered by tools/layout_plot.py from build/ota.gds: the twelve Miller units over three rows of transistors, the input pair and its mirror in common-centroid rows with a dummy at each end, and at the right the bias-filter capacitor over the 30 rhigh segments of its 10 Mohm resistor.

![Transmission gate layout](tgate.png)

The drawn transmission gate, rendered by tools/layout_plot.py from build/tgate.gds: the PMOS over the NMOS on shared source and drain columns, a on the left and b on the right, with the ntap on vdd at the top and the ptap on vss at the bottom.
