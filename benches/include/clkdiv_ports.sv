// The clock divider with its ports in one input and one output vector, for d_cosim through Verilator.
`timescale 1ns / 1ps

module clkdiv_ports (
  input  logic [2:0] inputs,   // clk, rst_n, div from the most significant bit
  output logic [0:0] outputs   // clk_out
);

  clkdiv divider (
    .clk    (inputs[2]),
    .rst_n  (inputs[1]),
    .div    (inputs[0]),
    .clk_out(outputs[0])
  );

endmodule
