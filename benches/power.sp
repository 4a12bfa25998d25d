supply power of the running lowpass
.include benches/include/filter_bench.inc

xdut vdd 0 vdd_core agnd clk rst_n 0 in out 0 0 0 0 0 lowpass
.model clkdiv_logic d_cosim simulation="$ROOT/build/cosim/clkdiv_cosim.so"

vtone tone base sin(0 0.5 1k 0 0 0)
rin tone in 1k

* One period of the 1 kHz input (ten clock periods) after 4 ms of settling
* ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices are
* present, which made a run 2.4 times longer. set xtrtol keeps the default of 7.
.control
set xtrtol=7
save i(vdd) v(vdd)
tran 5u 5m
* A run that stopped early prints no figure
let run_end = time[length(time) - 1]
if run_end > 4.99e-3
  meas tran supply_current avg i(vdd) from=4m to=5m
  meas tran supply_voltage avg v(vdd) from=4m to=5m
  let supply_mw = -supply_current * supply_voltage * 1000
  echo "supply_mw = $&supply_mw"
end
.endc
.end
