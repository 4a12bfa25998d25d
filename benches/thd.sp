distortion of the lowpass at 1 Vpp and 200 Hz
.include benches/include/filter_bench.inc

xdut vdd 0 agnd clk in out 0 0 0 0 0 lowpass

vtone tone base sin(0 0.5 200 0 0 0)
rin tone in 1k

.control
save v(out)
tran 5u 14m
set wr_singlescale
set wr_vecnames
wrdata out.txt v(out)
.endc
.end
