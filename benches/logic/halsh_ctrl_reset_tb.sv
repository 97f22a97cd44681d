// halsh_ctrl reset testbench
`timescale 1ns / 1ps

module halsh_ctrl_reset_tb;

  localparam real PERIOD = 1000.0;

  // Start CLK low and RST_N high, so that no edge loads a register before the reset.
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic test = 1'b0;
  logic scan = 1'b0;
  logic [1:0] chan = 2'd3;
  wire [1:0] sel;
  wire [1:0] ch;
  wire busy;

  int unknowns = 0;
  int wrong = 0;
  bit armed = 1'b0;

  halsh_ctrl controller (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .scan(scan),
      .chan(chan),
      .sel(sel),
      .ch(ch),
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
      if ($isunknown(ch[1])) unknowns++;
      if ($isunknown(ch[0])) unknowns++;
      if ($isunknown(sel) || $isunknown(ch) || $isunknown(busy))
        $display("unknown at %0.0f ns: sel %b ch %b busy %b", $realtime, sel, ch, busy);
    end
  end

  // Check the reset values at every CLK edge while RST_N is low, with CHAN at 3.
  always @(clk)
    if (rst_n === 1'b0 && (sel !== 2'b00 || ch !== 2'd0 || busy !== 1'b0)) begin
      wrong++;
      $display("reset value wrong at %0.0f ns: sel %b ch %b busy %b", $realtime, sel, ch, busy);
    end

  initial begin
    // outputs unknown before the reset
    #(0.3 * PERIOD);
    $display("before reset: sel %b ch %b busy %b", sel, ch, busy);
    if (!$isunknown(sel[1]) || !$isunknown(sel[0]) || !$isunknown(busy) || !$isunknown(ch[1]) || !$isunknown(ch[0]))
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

    // a scan, then CHAN again
    scan = 1'b1;
    #(10 * PERIOD);
    scan = 1'b0;
    #(5 * PERIOD);
    $display("reset values wrong: %0d", wrong);
    $display("unknown outputs: %0d", unknowns);
    $finish;
  end

endmodule
