# Whole-filter transient stopped at clock edges

## Failure

The first whole-filter runs of the response bench at tt stopped with "timestep too small" and "trouble with node agnd", either during the 10 us supply ramp or a few ns after a rising clock edge (for example at 550.007 us). Removing any one block, a different linear solver, gmin, pivoting options, an ideal resistor for rppd or an ideal capacitor for cap_cmim only moved the failure. The same filter ran cleanly with ideal phase sources.

## Cause

The failing step size was delmin/8, the branch where Newton has failed at every step size. A wrapper around the transistor model's evaluation showed the first NaN at 550.020 us, in the PMOS of a transmission gate whose gate (p1b) the Newton iterate had taken to about -160 kV after a 13 ns step across a clock generator transition. The PSP model has no voltage limiting and returns NaN there, and ngspice retries every smaller step from that NaN solution. "agnd" is only the first node that no source holds.

## Fixes

- The clock generator delays both edges of each main phase behind its early phase, so the bottom plates of every switched capacitor move only while the top plate is held.
- No device is longer than 10 um. The bias start-up used single devices of 20 and 400 um and the clock generator's delays up to 40 um.
- The whole-filter benches give every node 10 fF to ground (`cshunt`), which bounds the Newton step on lightly loaded gates. It is small against the nets it touches: the summing nodes carry several pF and the phase lines about 20 fF of gates.

With these, the response deck at tt ran 2 ms without a stop in 107 s. A tighter truncation tolerance (trtol=1) also ran 3 ms but took 88 s per simulated ms and stopped at 4.75 ms of a full run.

## Still open

The fix is not complete. In the signoff run of 2026-12-24 the response transient at ss_cold stopped at 2.05 ms and the power transient at tt at 3.15 ms, both on a clock edge, while the response at tt and ff_hot, both distortion runs and all ten trim samples ran through. The same ss_cold deck with 100 fF from every node ran past that point to 3 ms, which suggests the Newton step is still too free on some node; it was not adopted in this run. Voltage limiting in the transistor model, or sharper clock generator outputs, would remove the cause rather than damp it.
