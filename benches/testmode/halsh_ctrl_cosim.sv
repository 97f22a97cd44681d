// halsh controller for d_cosim

// The co-simulation steps Icarus in whole time units, so a 1 ps unit keeps the edges
// that ngspice passes in to within a picosecond.
`timescale 1ps / 1ps

`include "halsh_ctrl.sv"

// The deck drives CH1 and CH0 from its own sources, so the scan inputs are tied low here.
module halsh_ctrl_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    output logic sel1,
    output logic sel0,
    output logic busy
);

  halsh_ctrl controller (
      .clk  (clk),
      .rst_n(rst_n),
      .test (test),
      .scan (1'b0),
      .chan (2'd0),
      .sel  ({sel1, sel0}),
      .ch   (),
      .busy (busy)
  );

endmodule
