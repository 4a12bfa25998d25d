// Clock source of the filter: clk, or clk/2 while div is high, switched without short phases.
`timescale 1ns / 1ps

module clkdiv (
  input  logic clk,
  input  logic rst_n,
  input  logic div,
  output logic clk_out
);

  // SYNCHRONISERS
  // rst_n is synchronised both ways, so a reset reaches the select only through
  // the low-phase switch-over below and never cuts a phase of clk_out short.
  logic reset_meta, reset_sync;
  logic div_meta, div_sync;

  always_ff @(posedge clk) begin
    reset_meta <= ~rst_n;
    reset_sync <= reset_meta;
    div_meta   <= div;
    div_sync   <= div_meta;
  end

  logic request;                        // clk/2 wanted
  assign request = div_sync & ~reset_sync;

  // RESET HELD
  // One clock after the synchronised reset, select and half are 0 in any
  // state that the logic can reach, so forcing them then changes nothing.
  // It only gives a defined state after power-up and in simulation.
  logic reset_held;

  always_ff @(posedge clk)
    reset_held <= reset_sync;

  logic settle;
  assign settle = reset_sync & reset_held;

  // DIVIDER
  // half toggles only while select is 1, so it holds at 0 in the clk mode.
  logic half;
  logic select;

  always_ff @(posedge clk)
    half <= ~settle & select & ~half;

  // SWITCH-OVER
  // select changes on a falling edge of clk while half is low, when both
  // candidate clocks are low.
  always_ff @(negedge clk)
    if (settle)
      select <= 1'b0;
    else if (!half)
      select <= request;

  // OUTPUT
  assign clk_out = select ? half : clk;

endmodule
