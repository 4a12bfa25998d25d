response of the lowpass to five tones with the clock divided by two
.include benches/include/filter_bench.inc

xdut vdd 0 vdd_core agnd clk rst_n vdd_core in out 0 0 0 0 0 lowpass
.model clkdiv_logic d_cosim simulation="$ROOT/build/cosim/clkdiv_cosim.so"

* INPUT TONES
* 50 Hz, 500 Hz and the three stopband tones at half the frequencies of the
* 10 kHz response bench
.param amplitude=0.1
vtone1 tone1 base sin(0 {amplitude} 50 0 0 0)
vtone2 tone2 tone1 sin(0 {amplitude} 500 0 0 72)
vtone3 tone3 tone2 sin(0 {amplitude} 1.25k 0 0 144)
vtone4 tone4 tone3 sin(0 {amplitude} 1.75k 0 0 216)
vtone5 tone5 tone4 sin(0 {amplitude} 2.25k 0 0 288)
rin tone5 in 1k

* ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices are
* present, which made a run 2.4 times longer. set xtrtol keeps the default of 7.
* The divider's output is kept, so that the samples follow the divided clock.
.control
set xtrtol=7
save v(out) v(xdut.clk_core)
tran 5u 28.5m
set wr_singlescale
set wr_vecnames
wrdata out.txt v(out) v(xdut.clk_core)
.endc
.end
