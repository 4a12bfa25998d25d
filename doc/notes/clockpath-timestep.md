# Clock path testbench: time step too small and a divider one period early

## Design

The clock path testbench runs the divider as the kit's standard cells, from the routed netlist of the stock flow, into the level shifter and the clock generator with the filter's load on the phases. The cells are 0.13 um sg13_lv devices whose internal edges take tens of ps, against the 10 ns edges of the generator.

## Failures

- The first cut ran at reltol 1e-4 with a 500 ns maximum step over 4.9 ms of stimulus. At tt it passed, but took 12.7 min for 51,536 time points, most of them in the first microsecond after each clock edge.
- With reltol 1e-3, as in the whole-filter benches, and a 2 us maximum step over a shorter 3.75 ms stimulus, tt took 5.8 min. ss_cold stopped at 1.15 ms with "Timestep too small", naming the divider's node _04_ (the nand2b gate of half and the synchronised div).
- In that tt run the divider also went back to clk/2 one clock period earlier than the RTL does after the release of the second reset. Only clk_out was saved, so the flip-flop that caught the wrong level is not known. The same stimulus with the fix below gives the RTL's sequence at tt, ss_cold and ff_hot, and at tt the saved synchronisers, select and half follow the RTL edge for edge.

## Fix

The deck adds cshunt=1e-14 to reltol 1e-3, the 10 fF on every node that the whole-filter benches carry for their wiring. On the divider's nets it stands for the routing that the flow's netlist leaves out. Every corner now reaches 3.75 ms, in 4.5 min (tt), 4.6 min (ss_cold) and 3.8 min (ff_hot) of `signoff sim signoff/filter.toml clockpath`, one run at a time.

We also found that ngspice's wrdata writes 11 digits by default, so two time points a few fs apart at a breakpoint near 1.1 ms printed as one time and the table reader rejected the file. The deck sets numdgt to 15.

Because a wrong level in a synchroniser changes the sequence of clk_out without shortening a phase, the rows on the shortest high time would not see it. When the bench or its options change, the sequence of clk_out should be compared once with the RTL's.

## 10 fF was not enough

The crossings run on commit 62f7613 stopped the clock path testbench at tt MOS, 3.3 V, 85 C with bcs passives (tt_hot_bcs) at 1.75 ms with "Timestep too small" on the same node _04_, at a rising edge of clk. In copies of that run folder, run by ngspice alone, 20 fF on every node and a 0.5 us maximum step each reached the end, while reltol 5e-4 stopped at 0.85 ms and maxord=2 at 1.75 ms. The deck now has cshunt=2e-14. On the divider's nets it is still of the order of a routed net's wire and pin capacitance. With it the copies reached 3.75 ms at tt, ss_cold and ff_hot (their headers edited from the crossings' folders) and at every crossing, with shortest phases of 49.54 to 49.74 us and 24 pulses of each phase in every run, the count that the RTL gives in Icarus for the same stimulus.
