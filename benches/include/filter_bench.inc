* Bench surroundings of the lowpass: supplies, agnd, clock, reset and the ADC's sampling capacitor
.include design/trim.spice
.include design/ladder.spice
.include design/lowpass.spice
.include benches/include/clkdiv_cosim.spice

* The summing nodes have no DC path, so the run starts from a powered-down
* operating point and ramps the supply in 10 us, as on the chip. The clock
* stays low through the ramp, so the generator wakes up in phase 2.
* The ramp has a breakpoint every 0.5 us to hold the time step there. A 1 us step
* near 1.5 us, with every device in weak inversion, stopped runs with a time step
* too small.
vdd vdd 0 pwl(0 0 0.5u {vdd*0.05} 1u {vdd*0.1} 1.5u {vdd*0.15} 2u {vdd*0.2} 2.5u {vdd*0.25} 3u {vdd*0.3} 3.5u {vdd*0.35} 4u {vdd*0.4} 4.5u {vdd*0.45} 5u {vdd*0.5} 5.5u {vdd*0.55} 6u {vdd*0.6} 6.5u {vdd*0.65} 7u {vdd*0.7} 7.5u {vdd*0.75} 8u {vdd*0.8} 8.5u {vdd*0.85} 9u {vdd*0.9} 9.5u {vdd*0.95} 10u {vdd*1})
vagnd agnd_source 0 pwl(0 0 10u {vdd/2})
ragnd agnd_source agnd 100
vbase base 0 pwl(0 0 10u {vdd/2})

* LOGIC SUPPLY, CLOCK AND RESET
* The logic supply ramps with vdd. rst_n is held low through the ramp and over
* four clock edges, as at power-up. Verilator starts every register at 0, so the
* filter's clock follows clk from its first rising edge at 50 us.
vcore vdd_core 0 pwl(0 0 10u {vdd_core})
vreset rst_n 0 pwl(0 0 430u 0 430.02u {vdd_core})

* Rising edges at 50 us + k 100 us. The repeat starts on a flat part of the
* wave: with pulse(), or with a repeat that starts on an edge, ngspice misses
* the breakpoint at about one rising edge in five and steps across the edge.
vclock clk 0 pwl(0 0 25u 0 50u 0 50.02u {vdd_core} 100u {vdd_core} 100.02u 0 125u 0) r=25u

* 57.7 um square is 5 pF
xadc out 0 cap_cmim w=57.7u l=57.7u

* SOLVER
* The extracted OTAs couple most of their nets to each other, and the default
* sparse solver's ordering then spent 20 times longer factoring the matrix. KLU
* gives the tt response within 0.001 dB of it at 0.3 times the run time.
* Note that at -40 C KLU carries about 50 pA through each OTA's bias filter,
* which shifts DC levels by up to 3 mV (doc/notes/drift-cold-step.md).
* cshunt stays only as a numerical aid, because the schematic blocks' nodes carry
* no other capacitance. Without it the tt response moved by at most 0.04 dB.
* With the slow logic edges reltol 1e-3 holds every tt response figure within
* 0.003 dB of 1e-4 at 0.4 times the time points.
.options method=gear reltol=1e-3 cshunt=1e-14 klu
