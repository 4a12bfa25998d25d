response of the lowpass to five tones
.include benches/include/filter_bench.inc

xdut vdd 0 agnd clk in out 0 0 0 0 0 lowpass

* INPUT TONES
.param amplitude=0.1
vtone1 tone1 base sin(0 {amplitude} 100 0 0 0)
vtone2 tone2 tone1 sin(0 {amplitude} 1k 0 0 72)
vtone3 tone3 tone2 sin(0 {amplitude} 2.5k 0 0 144)
vtone4 tone4 tone3 sin(0 {amplitude} 3.5k 0 0 216)
vtone5 tone5 tone4 sin(0 {amplitude} 4.5k 0 0 288)
rin tone5 in 1k

.control
save v(out)
tran 5u 14m
set wr_singlescale
set wr_vecnames
wrdata out.txt v(out)
.endc
.end
