clock path from the divider's standard cells through the level shifter into the clock generator, across mode changes and resets
* The kit's standard cells by $PDK_ROOT, which ngspice expands. signoff drops the
* line and supplies the cells that the divider uses from the same file.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* The flow's netlist of the divider, written by make setup
.include build/clkdiv_cells.spice
.include design/trim.spice
.include design/ladder.spice

* SUPPLIES AND AGND
* Every flip-flop of the divider powers up in an unknown state, so the run starts
* powered down and ramps both supplies in 10 us, as the whole-filter benches do,
* with a breakpoint every 0.5 us to hold the time step on the ramp.
vdd vdd 0 pwl(0 0 0.5u {vdd*0.05} 1u {vdd*0.1} 1.5u {vdd*0.15} 2u {vdd*0.2} 2.5u {vdd*0.25} 3u {vdd*0.3} 3.5u {vdd*0.35} 4u {vdd*0.4} 4.5u {vdd*0.45} 5u {vdd*0.5} 5.5u {vdd*0.55} 6u {vdd*0.6} 6.5u {vdd*0.65} 7u {vdd*0.7} 7.5u {vdd*0.75} 8u {vdd*0.8} 8.5u {vdd*0.85} 9u {vdd*0.9} 9.5u {vdd*0.95} 10u {vdd*1})
vcore vdd_core 0 pwl(0 0 0.5u {vdd_core*0.05} 1u {vdd_core*0.1} 1.5u {vdd_core*0.15} 2u {vdd_core*0.2} 2.5u {vdd_core*0.25} 3u {vdd_core*0.3} 3.5u {vdd_core*0.35} 4u {vdd_core*0.4} 4.5u {vdd_core*0.45} 5u {vdd_core*0.5} 5.5u {vdd_core*0.55} 6u {vdd_core*0.6} 6.5u {vdd_core*0.65} 7u {vdd_core*0.7} 7.5u {vdd_core*0.75} 8u {vdd_core*0.8} 8.5u {vdd_core*0.85} 9u {vdd_core*0.9} 9.5u {vdd_core*0.95} 10u {vdd_core*1})
iagnd 0 agnd pwl(0 0 10u {vdd/2/100})
ragnd agnd 0 100

* CLOCK
* Rising edges at 50 us + k 100 us with 2 ns edges. The repeat starts on a flat
* part of the wave, because ngspice can miss the breakpoint of an edge that starts one.
vclock clk 0 pwl(0 0 25u 0 50u 0 50.002u {vdd_core} 100u {vdd_core} 100.002u 0 125u 0) r=25u

* RESET AND DIVIDE REQUEST
* Each moment is drawn uniformly from its own window by Python's random.Random(2027),
* one uniform() a window in the order below, rounded to 1 ns. The windows put each
* case in its state of the divider, and the draw puts it at no fixed phase of the clock.
*   rst_n rises  320 to  400 us  328.667  end of the power-up reset, after six clock edges
*   div rises    450 to  475 us  461.601  first quarter of a clock period (clk high)
*   rst_n falls  960 to 1040 us  961.085  clk/2 high
*   rst_n rises 1160 to 1240 us 1185.799  div still high, so back to clk/2
*   rst_n falls 1560 to 1640 us 1592.487  clk/2 low
*   rst_n rises 1760 to 1840 us 1832.348  back to clk/2
*   div falls   2275 to 2300 us 2279.587  second quarter (clk high)
*   rst_n falls 2660 to 2740 us 2674.405  clk mode
*   rst_n rises 2860 to 2940 us 2907.627  div high since the reset began, so clk/2
*   div rises   2700 to 2725 us 2706.917  third quarter (clk low), during the reset
*   div falls   3325 to 3350 us 3342.169  fourth quarter (clk low)
vreset rst_n 0 pwl(0 0 328.667u 0 328.669u {vdd_core}
+ 961.085u {vdd_core} 961.087u 0 1185.799u 0 1185.801u {vdd_core}
+ 1592.487u {vdd_core} 1592.489u 0 1832.348u 0 1832.350u {vdd_core}
+ 2674.405u {vdd_core} 2674.407u 0 2907.627u 0 2907.629u {vdd_core})
vdiv div 0 pwl(0 0 461.601u 0 461.603u {vdd_core} 2279.587u {vdd_core} 2279.589u 0
+ 2706.917u 0 2706.919u {vdd_core} 3342.169u {vdd_core} 3342.171u 0)

* CLOCK PATH
xdiv vdd_core 0 clk rst_n div clk_out clkdiv
xshift vdd 0 vdd_core clk_out shifted levelshift
xdut vdd 0 shifted p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen

* FILTER LOAD
* The ladder cell and the trim at code 0 take the phases as in the clocks testbench,
* with the OTAs left out and their nets tied to agnd.
xladder vdd 0 agnd agnd agnd agnd agnd agnd agnd agnd p1 p1b p1e p1eb p2 p2b p2e p2eb ladder
xtrim vdd 0 agnd agnd p1 p1b p1e p1eb p2 p2b p2e p2eb 0 0 0 0 0 trim

* reltol 1e-3 and 20 fF on every node. With none the divider's edges of tens of ps
* stopped ss_cold with a time step too small, and with 10 fF they stopped tt_hot_bcs.
.options method=gear reltol=1e-3 cshunt=2e-14

.control
save vdd clk_out p1 p2
tran 1n 3.75m 0 2u

* RUN END
* A run that stops early ends short of 3750 us, and the reader of the table
* rejects it.
let end_us = time[length(time)-1]*1e6
print end_us

* Steps at a breakpoint can be shorter than the default 11 digits resolve.
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata clockpath.txt v(vdd) v(clk_out) v(p1) v(p2)
.endc
.end
