distortion of the lowpass at 1 Vpp and 200 Hz
.include benches/include/filter_bench.inc

vdd vdd 0 {vdd}
xdut vdd 0 agnd clk in out 0 0 0 0 0 lowpass

vtone tone 0 sin({vdd/2} 0.5 200 0 0 0)
rin tone in 1k

.control
save v(out)
tran 1u 14m
set wr_singlescale
set wr_vecnames
wrdata out.txt v(out)
.endc
.end
