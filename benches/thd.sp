distortion of the lowpass at 1 Vpp and 200 Hz
.include benches/include/filter_bench.inc

xdut vdd 0 vdd_core agnd clk rst_n 0 in out 0 0 0 0 0 lowpass
.model clkdiv_logic d_cosim simulation="$ROOT/build/cosim/clkdiv_cosim.so"

vtone tone base sin(0 0.5 200 0 0 0)
rin tone in 1k

* ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices are
* present, which made a run 2.4 times longer. set xtrtol keeps the default of 7.
.control
set xtrtol=7
save v(out)
tran 5u 16m
set wr_singlescale
set wr_vecnames
wrdata out.txt v(out)
.endc
.end
