// halsh_ctrl sequence testbench
`timescale 1ns / 1ps

module halsh_ctrl_tb;

  localparam real PERIOD = 1000.0;
  localparam real READ_DELAY = 450.0;
  localparam real SEL_SETTLE = 10.0;
  localparam int SAMPLES = 8;
  localparam int RECORD = 400;

  // model parameters, also used by the checks
  localparam real GAIN = 0.998;
  localparam real OFFSET = 1.5e-3;
  localparam real STEP = 0.5e-3;
  localparam real A2 = 0.01;
  localparam real A3 = -0.02;
  localparam real REFERENCE = 0.4;
  localparam logic [4:0] CODE = 5'd16;

  // A sample from the wrong group moves a mean by 50 mV or more.
  localparam real TOLERANCE = 1e-3;

  logic clk = 1'b1;
  logic rst_n = 1'b1;
  logic test = 1'b0;
  logic [1:0] sel;
  logic busy;
  real vin = 0.0;
  real vref = REFERENCE;
  real vout;

  int failures = 0;
  int falls = 0;
  real last_rise = 0.0;
  logic [1:0] sel_at_fall[RECORD];
  logic busy_at_fall[RECORD];
  real vout_read[RECORD];

  halsh_ctrl controller (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .sel(sel),
      .busy(busy)
  );

  halsh_model #(
      .GAIN(GAIN),
      .OFFSET(OFFSET),
      .STEP(STEP),
      .A2(A2),
      .A3(A3)
  ) model (
      .clk(clk),
      .sel(sel),
      .trim(CODE),
      .vin(vin),
      .vref(vref),
      .vout(vout)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    $display("failure at %0.0f ns: %s", $realtime, message);
  endtask

  function automatic real held(input real source);
    return GAIN * source + A2 * source ** 2 + A3 * source ** 3 + OFFSET + (real'(CODE) - 15.5) * STEP;
  endfunction

  // record SEL and BUSY at each CLK fall, and the held value 450 ns later
  always @(posedge clk) last_rise = $realtime;

  always @(negedge clk) begin : record
    int index;
    index = falls;
    if (index < RECORD) begin
      sel_at_fall[index] = sel;
      busy_at_fall[index] = busy;
    end
    falls++;
    #(READ_DELAY);
    if (index < RECORD) vout_read[index] = vout;
  end

  // SEL moves only just after CLK rises, unless RST_N is low
  always @(sel)
    if (rst_n === 1'b1 && $realtime > 0.0 && $realtime - last_rise > SEL_SETTLE)
      fail($sformatf("SEL changed to %b %0.0f ns after CLK rose", sel, $realtime - last_rise));

  // Check one sequence: input samples while TEST passes the synchroniser, three groups, then input.
  task automatic check_sequence(input int first, input int last);
    int index;
    int lead;
    int count;
    real sum;
    real expected;
    logic [1:0] group;

    index = first;
    lead = 0;
    while (index < last && sel_at_fall[index] === 2'b00) begin
      if (busy_at_fall[index] !== 1'b0) fail($sformatf("BUSY %b before the sequence, sample %0d", busy_at_fall[index], index));
      index++;
      lead++;
    end
    if (lead > 3) fail($sformatf("SEL left 00 only %0d samples after TEST rose", lead));

    for (int g = 1; g <= 3; g++) begin
      group = 2'(g);
      count = 0;
      sum = 0.0;
      while (index < last && sel_at_fall[index] === group) begin
        if (busy_at_fall[index] !== 1'b1) fail($sformatf("BUSY %b in group %b, sample %0d", busy_at_fall[index], group, index));
        sum += vout_read[index];
        count++;
        index++;
      end
      if (count != SAMPLES) begin
        fail($sformatf("group %b held %0d samples", group, count));
      end else begin
        case (group)
          2'b01: expected = held(0.0);
          2'b10: expected = held(REFERENCE);
          default: expected = held(-REFERENCE);
        endcase
        $display("group %b: mean %0.6f V, expected %0.6f V", group, sum / count, expected);
        if ((sum / count - expected) > TOLERANCE || (expected - sum / count) > TOLERANCE)
          fail($sformatf("group %b mean %0.6f V, expected %0.6f V", group, sum / count, expected));
      end
    end

    if (index == last) fail("no input sample after the sequence");
    while (index < last) begin
      if (sel_at_fall[index] !== 2'b00 || busy_at_fall[index] !== 1'b0)
        fail($sformatf("SEL %b BUSY %b after the sequence, sample %0d", sel_at_fall[index], busy_at_fall[index], index));
      index++;
    end
  endtask

  // Check that SEL and BUSY have returned and stay there.
  task automatic check_idle(input string cause, input int periods);
    repeat (periods) begin
      if (sel !== 2'b00 || busy !== 1'b0) fail($sformatf("SEL %b BUSY %b after %s", sel, busy, cause));
      #(PERIOD);
    end
  endtask

  task automatic rise_then(input real delay);
    @(posedge clk);
    #(delay);
  endtask

  initial begin : stimulus
    int first;

    // Pull RST_N low just after time zero, so that the registers see its falling edge.
    $display("reset");
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    rise_then(50.0);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);

    // full sequence, TEST raised late in track
    $display("full sequence");
    rise_then(333.0);
    first = falls;
    test = 1'b1;
    repeat (3 + 3 * SAMPLES + 4) @(posedge clk);
    check_sequence(first, falls);

    // TEST falling in the +reference group, in hold
    $display("TEST falling mid-sequence");
    rise_then(100.0);
    test = 1'b0;
    repeat (2) @(posedge clk);
    rise_then(333.0);
    test = 1'b1;
    repeat (3 + SAMPLES + 4) @(posedge clk);
    rise_then(700.0);
    if (sel !== 2'b10) fail($sformatf("SEL %b instead of 10 before TEST fell", sel));
    test = 1'b0;
    #(3 * PERIOD);
    check_idle("TEST fell", 3);

    // RST_N low in the -reference group, early in track so that SEL moves outside the sample window
    $display("RST_N low mid-sequence");
    rise_then(600.0);
    test = 1'b1;
    repeat (3 + 2 * SAMPLES + 3) @(posedge clk);
    #(50.0);
    if (sel !== 2'b11) fail($sformatf("SEL %b instead of 11 before RST_N fell", sel));
    rst_n = 1'b0;
    #(PERIOD);
    check_idle("RST_N fell", 2);
    test = 1'b0;
    rise_then(50.0);
    rst_n = 1'b1;

    // full sequence after the reset, TEST raised in hold
    $display("full sequence after reset");
    repeat (2) @(posedge clk);
    rise_then(800.0);
    first = falls;
    test = 1'b1;
    repeat (3 + 3 * SAMPLES + 4) @(posedge clk);
    #(READ_DELAY + 10.0);
    check_sequence(first, falls);

    // SEL window violations found by the model
    if (falls > RECORD) fail("record overflow");
    $display("SEL window violations: %0d", model.sel_violations);
    failures += model.sel_violations;
    $display("failures counted: %0d", failures);
    $finish;
  end

endmodule
