* Bench surroundings of the lowpass: supply, agnd, clock and the ADC's sampling capacitor
.include design/trim.spice
.include design/ladder.spice
.include design/lowpass.spice

* The summing nodes have no DC path, so the run starts from a powered-down
* operating point and ramps the supply in 10 us, as on the chip. The clock
* stays low through the ramp, so the generator wakes up in phase 2.
vdd vdd 0 pwl(0 0 10u {vdd})
vagnd agnd_source 0 pwl(0 0 10u {vdd/2})
ragnd agnd_source agnd 100
vbase base 0 pwl(0 0 10u {vdd/2})

* Rising edges at 50 us + k 100 us. The repeat starts on a flat part of the
* wave: with pulse(), or with a repeat that starts on an edge, ngspice misses
* the breakpoint at about one rising edge in five and steps across the edge.
vclock clock_source 0 pwl(0 0 25u 0 50u 0 50.02u {vdd} 100u {vdd} 100.02u 0 125u 0) r=25u
rclock clock_source clk 1k

* 57.7 um square is 5 pF
xadc out 0 cap_cmim w=57.7u l=57.7u

* 10 fF from every node to ground stands for the wiring until layout. With the
* slow logic edges reltol 1e-3 holds every tt response figure within 0.003 dB
* of 1e-4 at 0.4 times the time points.
.options method=gear reltol=1e-3 cshunt=1e-14
