response of the lowpass to five tones
.include benches/include/filter_bench.inc

xdut vdd 0 vdd_core agnd clk rst_n 0 in out 0 0 0 0 0 lowpass
.model clkdiv_logic d_cosim simulation="$ROOT/build/cosim/clkdiv_cosim.so"

* INPUT TONES
.param amplitude=0.1
vtone1 tone1 base sin(0 {amplitude} 100 0 0 0)
vtone2 tone2 tone1 sin(0 {amplitude} 1k 0 0 72)
vtone3 tone3 tone2 sin(0 {amplitude} 2.5k 0 0 144)
vtone4 tone4 tone3 sin(0 {amplitude} 3.5k 0 0 216)
vtone5 tone5 tone4 sin(0 {amplitude} 4.5k 0 0 288)
rin tone5 in 1k

* ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices are
* present, which made a run 2.4 times longer. set xtrtol keeps the default of 7.
.control
set xtrtol=7
save v(out)
tran 5u 14m
set wr_singlescale
set wr_vecnames
wrdata out.txt v(out)
.endc
.end
