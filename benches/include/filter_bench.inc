* Bench surroundings of the lowpass: supply, agnd, clock and the ADC's sampling capacitor
.include design/trim.spice
.include design/lowpass.spice

* The summing nodes have no DC path, so the run starts from a powered-down
* operating point and ramps the supply in 10 us, as on the chip. The clock
* stays low through the ramp, so the generator wakes up in phase 2.
vdd vdd 0 pwl(0 0 10u {vdd})
vagnd agnd_source 0 pwl(0 0 10u {vdd/2})
ragnd agnd_source agnd 100
vbase base 0 pwl(0 0 10u {vdd/2})

* Rising edges at 50 us + k 100 us
vclock clock_source 0 pulse(0 {vdd} 50u 20n 20n 49.98u 100u)
rclock clock_source clk 1k

* 57.7 um square is 5 pF
xadc out 0 cap_cmim w=57.7u l=57.7u

* 10 fF from every node to ground. Without it a Newton iterate across a clock
* edge ran to tens of kV on a lightly loaded gate, the transistor model returned
* NaN and ngspice could not recover at any step size.
.options method=gear reltol=1e-4 cshunt=1e-14
