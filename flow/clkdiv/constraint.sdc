current_design clkdiv

# CLOCK
# The filter's clock, 10 kHz (100 us)
create_clock -name clk -period 100000 [get_ports clk]

# ASYNCHRONOUS INPUTS
# div and rst_n are asynchronous and each passes a two-flop synchroniser, so
# their paths into the first flop are not timed.
set_false_path -from [get_ports {div rst_n}]

# CLOCK OUTPUT
# clk_out is clk or the divided clock, chosen by the mux. No clock is defined
# on it, because nothing on this block is clocked from it.
