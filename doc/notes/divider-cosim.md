# Divider in d_cosim: double clock edges, the time step and a deadlock

The whole-filter benches run the divider's RTL through d_cosim, between an adc_bridge on clk, rst_n and div and a dac_bridge on clk_out. The first cut ran it in Icarus. Three problems came up.

## Two rising edges a clock edge

With the adc_bridge's thresholds at 30% and 70% of vdd_core, clk_out in the divided mode had pulses of about 10 ns (trial deck of the divider alone at tt, reading the output's table). Between in_low and in_high the bridge gives an unknown level, so each rising edge of clk reached Icarus as 0 to X and then X to 1. Verilog counts both as a rising edge, so every flip-flop clocked twice. The bridge now has one threshold at vdd_core/2 (in_low equal to in_high), and the same trial gave clean 100 us phases in the divided mode.

## Run time

With any XSPICE device in the circuit, ngspice lowers trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in the log). The power bench at tt took 4.4 min for 5 ms, against 1.8 min without the divider. `set xtrtol=7` in the deck's control section restores the default. The same deck then took 2.0 min, and the supply power was 0.112147 mW in both runs, so each whole-filter deck sets it.

## Deadlock of the Icarus shim

The clean-clone CI run of commit 9e5157d stopped in the model bench at tt. ngspice sat at 0% CPU from the start of the transient for 27 minutes, until the run was ended. A backtrace of the process (gdb, both threads) showed the simulator's thread in cr_yield_to_sim and the vvp thread in run_vvp, each in pthread_cond_wait on its own condition variable under one mutex, both in ngspice's ivlng.so. Each waited for the other's signal, which had been lost. The same model bench had passed in the previous clean-clone run and in the crossings run, about 70 runs with d_cosim in all, so the race is rare but fatal, and a hung run fails only after its bench's time-out.

The whole-filter benches therefore run the same RTL through Verilator (`ngspice -b vlnggen`, built by `make setup` into build/cosim/clkdiv_cosim.so), whose model d_cosim calls in its own thread, with no second thread to wait for. vlnggen orders a module's ports by name, so benches/include/clkdiv_ports.sv puts them in one input and one output vector, with clk in the most significant bit. A divider alone in a trial deck gave the same divided clock as in Icarus, and the power bench at tt gave 0.112228 mW as before. The logic testbench stays in Icarus, which runs it without ngspice.

## Reset at power-up

Verilator has two states and starts every register at 0, which is the divider's own reset state. The filter's clock therefore follows clk from its first edge at 50 us, while rst_n is still low. Icarus starts the registers unknown, and with it the select was defined only from the falling edge at 300 us, so the filter's first clock edge came at 350 us. The logic testbench holds the four-state case, and its unknown count after rst_n rises is a row.
