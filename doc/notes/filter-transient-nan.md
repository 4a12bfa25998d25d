# Whole-filter transient stopped at clock edges

## Failure

Whole-filter runs stopped with "timestep too small ... trouble with node agnd", always a few ns or a few hundred ns after a clock edge: the response at ss_cold at 2050 us, the power run at tt at 3150 us, the response at tt at 550 us in an earlier cut, and every run at reltol 1e-3 (at 300, 2150 and 2450 us). A shunt capacitance from every node (10 fF, then 100 fF in one trial) and trapezoidal integration moved the stops around but never removed them.

## Cause

We wrapped the kit's compiled PSP model in a small diagnostic library that prints every transistor whose terminal voltage leaves ±20 V during a Newton iteration, with the time, and ran the failing decks with it. It showed two things.

- Newton runs away on the clock generator's and the trim logic's nodes whenever one time step spans a logic edge. A 0.45 um inverter drives about 250 uA into 10 to 30 fF, and the Newton update on its output is roughly that current times the step over the node's capacitance: with a 12 ns step, 20 to 50 V past the rail (for example clkb at -36 V, the phase-2 NOR output at -36 V). The stage that this node drives then sees a gate tens of volts past the rail and takes its own output to kV (p1 at -2 kV, p1b at -160 kV in an earlier run). PSP has no voltage limiting and returns NaN there, and ngspice cannot recover from a NaN solution at any smaller step. Most of these runaways recover, which is why the stops looked random.
- At about one rising clock edge in five (350, 550, 750, 850, 2050, 2350 us ...) ngspice does not treat the pulse() source's edge as a breakpoint, so it does not cut the step there. The step after the edge was 6 ns where it is 2 ns at the other edges, and at ss_cold at 2050 us it was 0.5 us, which spans the whole clock edge and both of its non-overlap moments. Each stop seen at reltol 1e-4 was at one of these edges. A repeating PWL source has the same fault when its repeat starts on an edge, and none when the repeat starts on a flat part of the wave (checked over all 278 edges of a 14 ms run in a deck with the source alone).

## Fixes

- The bench clock is a repeating PWL whose repeat starts 25 us into the period, on a flat part (benches/include/filter_bench.inc), so every edge is a breakpoint.
- Every logic device of the clock generator and the trim is 10 um long, so each logic edge takes about 10 ns and the Newton update stays within a few volts of the rail. The remaining runaways in 4 ms at each corner are on the early phases alone (12 to 32 V on p1e and p2e, which drive only switch gates), and all of them recover.
- The 10 fF from every node stays as the estimate of the wiring until layout. Without it the weak-logic filter also ran 4 ms at each corner at reltol 1e-3, with more runaways.
- With these two changes the whole-filter benches run at reltol 1e-3 (they ran at 1e-4 before).

## Measured

Response deck at tt, 14 ms, on this machine with five to eight other runs on its cores:

| Circuit and options | Time points | CPU | Per simulated ms |
|---|---|---|---|
| first cut, PWL clock, reltol 1e-4 | 109,581 | 852 s | 61 core-s |
| weak logic and merged OTA devices, reltol 1e-4 | 120,616 | 761 s | 54 core-s |
| weak logic and merged OTA devices, reltol 1e-3 | 48,571 | 324 s | 23 core-s |

Every response figure of the last row is within 0.003 dB of the first (gain at 100 Hz -0.006 dB, gain error at 1 kHz 0.011 dB, attenuations 31.97, 37.90 and 33.87 dB). Four ms runs of the last configuration at ss_cold and ff_hot ran to their end (30 and 21 core-s per ms). The OTA's parallel copies were merged into multi-finger devices of the same total width (33 fewer transistors in the filter), which changed the output by at most 0.012 mV over 4 ms and saved 12% of the time.
