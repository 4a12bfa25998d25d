* Clock divider's RTL through d_cosim, for the whole-filter benches. The deck itself
* names the library that Verilator built from it in the model clkdiv_logic.
.subckt clkdiv vdd_core vss clk rst_n div clk_out

* INPUT BRIDGE
* One threshold at mid-supply. With the default band between in_low and in_high
* an input edge passes through an unknown level, which a four-state simulator
* takes for two rising edges.
abridge_in [clk rst_n div] [clk_logic rst_n_logic div_logic] clkdiv_to_logic
.model clkdiv_to_logic adc_bridge(in_low={vdd_core/2} in_high={vdd_core/2})

alogic [clk_logic rst_n_logic div_logic] [clk_out_logic] clkdiv_logic

* OUTPUT BRIDGE
* 2 ns edges, about a standard cell's into the level shifter's gates and wire. An
* unknown output would read as low, so the clock generator would hold phase 2.
abridge_out [clk_out_logic] [clk_out] clkdiv_to_analog
.model clkdiv_to_analog dac_bridge(out_low=0 out_high={vdd_core} out_undef=0 t_rise=2n t_fall=2n)

.ends clkdiv
