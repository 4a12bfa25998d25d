# Divider in d_cosim: double clock edges and the time step

The whole-filter benches run the divider's RTL in Icarus through d_cosim, between an adc_bridge on clk, rst_n and div and a dac_bridge on clk_out. Two problems came up in the first trials.

## Two rising edges a clock edge

With the adc_bridge's thresholds at 30% and 70% of vdd_core, clk_out in the divided mode had pulses of about 10 ns (trial deck of the divider alone at tt, reading the output's table). Between in_low and in_high the bridge gives an unknown level, so each rising edge of clk reached Icarus as 0 to X and then X to 1. Verilog counts both as a rising edge, so every flip-flop clocked twice. The bridge now has one threshold at vdd_core/2 (in_low equal to in_high), and the same trial gave clean 100 us phases in the divided mode.

## Run time

With any XSPICE device in the circuit, ngspice lowers trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in the log). The power bench at tt took 4.4 min for 5 ms, against 1.8 min without the divider. `set xtrtol=7` in the deck's control section restores the default. The same deck then took 2.0 min, and the supply power was 0.112147 mW in both runs, so each whole-filter deck sets it.

## Reset at power-up

The RTL's registers start unknown in Icarus. The bench holds rst_n low over four rising edges of clk, and the select is defined from the falling edge at 300 us. Until then the dac_bridge maps the unknown output to 0 V, so the clock generator holds phase 2, as it does through the supply ramp. The first rising edge of the filter's clock is therefore at 350 us, not at 50 us as with the bench clock alone.
