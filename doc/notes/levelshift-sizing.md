# Level shifter: slow output and thin pull-down margin in the first cuts

The level shifter brings the clock from vdd_core to vdd. An inverter on vdd_core gives the complement of in, two sg13_hv pull-downs driven by in and its complement set a latch of cross-coupled sg13_hv PMOS loads, and two inverters on vdd take the output from node b. Its hard case is the weakest pull-down against the strongest load, at ss MOS, 3.6 V, -40 C with vdd_core at 1.08 V (the crossing ss_cold_high_vdd).

Unless a run is named as signoff, the figures below come from our own ngspice runs of the levelshift testbench with the kit's corner libraries, made while sizing.

## Slow output from the latch node

The first cut had pull-downs of 8 um by 1 um, loads of 0.5 um by 4 um and a single output inverter (1 um and 2 um wide, 10 um long) on node a. The testbench at tt (`signoff sim signoff/filter.toml levelshift --corner tt` on that cut) gave a rise of 26.8 ns and a fall of 19.1 ns at the output, far from the clock generator's 10 ns, and delays of 20.4 ns rising and 40.0 ns falling. Node a rises only through its weak load, in 36.6 ns at tt, and the output inverter's gates made that node heavy.

We now take the output from node b through two inverters. The first is 5 um long, so that b stays light, and its output carries the large gates of the last stage, so its own edges stay slow (22 to 64 ns). The last stage is 4 um and 8 um wide at 10 um length.

## Pull-down margin at the hard case

The second cut had loads of 2.5 um by 10 um and pull-downs of 8 um by 2 um. At the hard case node a fell in 43 ns and b in 57 ns, against 5.4 and 9.5 ns at tt. A long hv NMOS with 1.08 V on its gate carries about 8.8 uA a square there, against about 105 uA for an hv PMOS with 3.6 V on its gate (operating points of single devices at half of vdd across them, ss, -40 C). The pull-down thus sank 35 uA against the load's 26 uA, which is little margin.

The loads are now 1 um by 10 um (a tenth of a square) and the pull-downs 16 um by 2 um (eight squares), so a pull-down sinks about seven times the load's current at the hard case. Lowering vdd_core at that crossing (`signoff sim crossings/crossings.toml levelshift --corner ss_cold_high_vdd --at vdd_core=V`) shows how much is left.

| vdd_core | Delay, rising | Delay, falling | Duty distortion | Result |
|---|---|---|---|---|
| 1.08 V | 48.8 ns | 42.9 ns | -5.9 ns | every row met |
| 0.90 V | 59.8 ns | 95.4 ns | 35.6 ns | every row met |
| 0.85 V | 90.6 ns | 191.9 ns | 101.3 ns | falling delay and duty over their crossing bars |
| 0.82 V | 263.5 ns | 528.4 ns | 264.9 ns | switches, far over the bars |
| 0.80 V | | | | the output does not fall, and the run is void |

The delay climbs steeply only in the last 10% before the latch stops switching, and that is what the delay and duty rows catch.

## Result

The testbench into the clock generator gives the following figures (`signoff sim signoff/filter.toml levelshift --corner C` at the three corners, `signoff sim crossings/crossings.toml levelshift --corner C` at the crossings). The passive corners do not enter, because no figure here depends on a resistor or a capacitor of the kit.

| Corner | Delay, rising | Delay, falling | Duty distortion | Rise | Fall | Static current |
|---|---|---|---|---|---|---|
| tt | 62.0 ns | 42.2 ns | -19.8 ns | 14.0 ns | 10.1 ns | 1.8 pA |
| ss_cold | 59.4 ns | 48.6 ns | -10.8 ns | 11.9 ns | 8.2 ns | 0.02 pA |
| ff_hot | 64.4 ns | 40.8 ns | -23.6 ns | 15.9 ns | 12.1 ns | 126.7 pA |
| ss_cold_high_vdd | 48.8 ns | 42.9 ns | -5.9 ns | 10.7 ns | 7.3 ns | 0.03 pA |
| ss_cold_bcs | 59.4 ns | 48.6 ns | -10.8 ns | 11.9 ns | 8.2 ns | 0.02 pA |
| ss_hot_bcs | 87.3 ns | 59.8 ns | -27.5 ns | 18.6 ns | 13.6 ns | 6.9 pA |
| ff_hot_low_vdd | 77.9 ns | 48.4 ns | -29.5 ns | 18.0 ns | 13.4 ns | 66.0 pA |
| ff_hot_wcs | 64.4 ns | 40.8 ns | -23.6 ns | 15.9 ns | 12.1 ns | 126.7 pA |
| tt_hot_bcs | 74.0 ns | 48.1 ns | -25.9 ns | 17.1 ns | 12.8 ns | 21.8 pA |

The output is slowest at 85 C, where mobility is lowest, and the rise is 18.6 ns at worst. Node a still falls in about 1.1 ns at tt and ff_hot and in 2.5 ns at the hard case, because its only gate load is the other PMOS load. The whole-filter transients have not been run with the shifter in the clock path yet.

## Cost in the whole-filter transient

With the shifter in the clock path, every whole-filter transient takes more steps. We measured this on the power bench's deck at tt (5 ms), copied from the run folder of `signoff sim signoff/filter.toml power --corner tt` and run alone by `/usr/bin/time -f "%U s" ngspice -b run.sp`, with `rusage all` added after the transient for the counts. For the reference, the shifter was replaced by a 1 ohm resistor and the divider's dac_bridge drove vdd levels. The CPU time of one deck moved by up to 14% between runs, because other runs shared the machine's cores, so we compare the Newton iterations and time points, which the load does not move.

| Level shifter | Newton iterations | Accepted points | Rejected points | CPU | supply_mw |
|---|---|---|---|---|---|
| as sized above | 100,449 | 20,426 | 7,412 | 142.0 s, 161.5 s | 0.112228 |
| replaced by 1 ohm | 83,702 | 17,321 | 5,488 | 110.9 s, 124.2 s | 0.112117 |
| 0.2 pF of cap_cmim on a and on b, input inverter 4 um long | 101,813 | 20,882 | 7,509 | 138.9 s | 0.112306 |
| output inverters 2 um and 2.5 um long at the same W/L | 97,519 | 19,768 | 6,868 | 127.4 s | 0.112168 |

The shifter adds 20% to the iterations. Around each clock edge the fall of a takes steps of 0.2 to 0.3 ns, but the bridge's own 2 ns edge takes the same steps without the shifter. The extra points come after it, while b rises through its load for about 100 ns and outb and out follow. Each of these transitions takes about ten steps however slow it is, so slowing an edge stretches its steps and leaves their number. The first 1.5 ms of the same deck (23 clock edges) gave these counts for single changes:

| Change | Newton iterations |
|---|---|
| none | 26,314 |
| shifter replaced by 1 ohm | 21,895 |
| 0.2 pF of cap_cmim on a and on b | 26,659 |
| input inverter 4 um long, its pmos 8 um wide | 26,865 |
| loads 5 um long | 26,189 |
| first output inverter 2 um long | 25,936 |
| last stage 1 um and 2 um wide at 2.5 um length | 25,429 |
| both output inverters shortened as above | 25,291 |

Slower edges on a, b and inb made the run a little longer. Only shorter output inverters saved more than 1%, and they do it by faster edges: in the levelshift testbench they gave 6.3 ns rise and 3.1 ns fall at tt, and a fall of 2.4 ns at the crossing ss_cold_high_vdd, under its 3.45 ns bar. We keep the sizes above. The shifter's cost lies in its chain of transitions in series, not in one fast node, and no sizing that keeps the output edges near 10 ns removed more than a few percent of it.
