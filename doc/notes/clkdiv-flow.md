# Clock divider through the stock flow

The clock divider (rtl/clkdiv.sv) goes through OpenROAD-flow-scripts on the ihp-sg13g2 platform with flow/run.sh, which `make flow` and the sign-off's flow bench both call. The flow repairs at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a hold margin of 0.1 ns. The script then times 6_final.odb with its SPEF once for each corner, with only that corner's Liberty loaded and a 5% derate.

The SDC has the 10 kHz clock on clk and a false path from div and rst_n, which each pass a two-flop synchroniser. No clock is defined on clk_out, because nothing on the block is clocked from it. The switch-over of the mux while both clocks are low is a property of the RTL, and the timing here does not check it.

## Results

The run of `sh flow/run.sh` on commit 51a71e2 under /usr/bin/time -v, with NUM_CORES = 2, printed these figures. `signoff sim signoff/filter.toml flow` on the same commit printed the same five and found every flow row met.

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_slow_ns | 49999.1561 |
| hold_slack_slow_ns | 0.2928 |
| setup_slack_fast_ns | 49999.6800 |
| hold_slack_fast_ns | 0.1238 |
| Wall time | 47.0 s |
| CPU time | 54.1 s (39.6 s user, 14.5 s system) |

The block has 32 cells and 222 fill cells. They are listed below from the final netlist of the same run.

| Cells | Count |
|---|---|
| Flip-flops (dfrbpq_1) | 7 |
| Tie cells on their resets | 7 |
| Logic gates, the clock mux among them | 8 |
| Inverter on rst_n | 1 |
| Clock inverter, one copy for the negative-edge flip-flop and one for the mux | 2 |
| Clock buffers and a load buffer from CTS | 4 |
| Port buffers (div, rst_n, clk_out) | 3 |

The die is 100 um by 100 um and the core 59.5 um by 56.7 um, at 16% utilisation. Setup slack is close to half the period, because the worst setup paths (half to select and back) run between the two edges of clk. The worst hold path is div_meta to div_sync at the fast corner.

## Power grid on a small core

The first run stopped in the floorplan with PDN-0185 on a core of 40 um. The platform's grid places its TopMetal1 and TopMetal2 straps 13.6 um into the core and needs 40 um beyond that for them. We made the die 100 um square with a 60 um core, and the grid was then built. A grid of the project's own would allow a smaller die, but the stock grid was kept.

## Metric reports

SKIP_REPORT_METRICS is set, because the script does its own timing. The sign-off tool's notes on closing (section Every kit) warn that the stock reports can run without end where a port selects the clock. Here a register selects it. A run with the reports on (SKIP_REPORT_METRICS=0 given to make, on the flow files of commit b4a36b7 but for their comments) finished in 52 s, with a finishing setup slack of 49999.2 ns and a hold slack of 0.129 ns (no derate).

## Other observations

- Synthesis maps the clock mux to an o21ai gate fed by the inverted clk and a NAND of select and half, not to a mux cell.
- CTS puts a buffer on clk_out and reports the net as already buffered (CTS-0105), which is expected because clk reaches the port through the mux.
- The floorplan snaps the core's lower left corner from (20, 20) to (20.16, 22.68) to the site grid.
- The script falls back to extracting the routed database with the platform's RCX rules when the flow writes no SPEF. We ran that path once, on the database of a run of the same flow files before commit b4a36b7, and it gave the same four slacks as that run's SPEF.
