* Bench surroundings of the lowpass: agnd, clock and the ADC's sampling capacitor
.include design/trim.spice
.include design/lowpass.spice

vagnd agnd_source 0 {vdd/2}
ragnd agnd_source agnd 100

* Starts low so that phase 2 comes first; rising edges at 50 us + k 100 us
vclock clock_source 0 pulse(0 {vdd} 50u 20n 20n 49.98u 100u)
rclock clock_source clk 1k

* 57.7 um square is 5 pF
xadc out 0 cap_cmim w=57.7u l=57.7u

.options method=gear reltol=1e-4
