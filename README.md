# haiku-ladder

haiku-ladder is a third-order elliptic switched-capacitor lowpass for the readout channel of a sensor chip on IHP SG13G2. It sits between the sensor front end and the ADC, has its cutoff at 1 kHz with a 10 kHz clock and a transmission zero near 2.97 kHz, and runs from 3.0 to 3.6 V over -40 to 85 C. It is hard IP built from sg13_hv transistors and cap_cmim capacitors.

The filter is an LDI leapfrog simulation of a doubly terminated LC ladder. Three stray-insensitive SC integrators work on two non-overlapping phases, single-ended about agnd = vdd/2, which comes from outside like the clock. Integrators 1 and 3 transfer in phase 1 and integrator 2 in phase 2. Both terminations are pre-distorted to g = 1.15 to make up for their half-sample delay, and every capacitor is a whole number of one 132 fF unit.

```
            trim0..4                        clk
               |                             |
           +-------+      +-------+      +----------+     p1 p1e p2 p2e
           | trim  |      | bias  |      | clockgen |---> and complements,
           +-------+      +-------+      +----------+     to every switch
               |           ib1..3
               v              v
  in --Cin--> [ INT 1 ] --C21--> [ INT 2 ] --C32--> [ INT 3 ] --+--> out
                ^  |  <--C12------  ^  ^  ------C23-->  |  ^    |
                |  +-------------------|--------Cx31----+  |    |
                +--Cd1 (own output)    +--Cd3, Cx13 -------+----+
```

## Results

All figures are from the schematic (transistors, with estimated plate and wire loads on the capacitor array); no layout is drawn yet. RESULTS_TABLE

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
