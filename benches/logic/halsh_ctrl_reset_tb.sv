// halsh_ctrl reset testbench
`timescale 1ns / 1ps

module halsh_ctrl_reset_tb;

  localparam real PERIOD = 1000.0;

  // Start CLK low and RST_N high, so that no edge loads a register before the reset.
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic test = 1'b0;
  wire [1:0] sel;
  wire busy;

  int unknowns = 0;
  bit armed = 1'b0;

  halsh_ctrl controller (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .sel(sel),
      .busy(busy)
  );

  always #(PERIOD / 2) clk = ~clk;

  // count unknown outputs at every CLK edge from the first one with RST_N low
  always @(clk) begin
    if (rst_n === 1'b0) armed = 1'b1;
    if (armed) begin
      if ($isunknown(sel[1])) unknowns++;
      if ($isunknown(sel[0])) unknowns++;
      if ($isunknown(busy)) unknowns++;
      if ($isunknown({sel, busy})) $display("unknown at %0.0f ns: sel %b busy %b", $realtime, sel, busy);
    end
  end

  initial begin
    // outputs unknown before the reset
    #(0.3 * PERIOD);
    $display("before reset: sel %b busy %b", sel, busy);
    if (!$isunknown(sel[1]) || !$isunknown(sel[0]) || !$isunknown(busy))
      $display("known before reset");

    // reset for three periods
    rst_n = 1'b0;
    #(3 * PERIOD);
    rst_n = 1'b1;

    // one whole sequence, then idle
    #(1.9 * PERIOD);
    test = 1'b1;
    #(32 * PERIOD);
    test = 1'b0;
    #(5 * PERIOD);
    $display("unknown outputs: %0d", unknowns);
    $finish;
  end

endmodule
