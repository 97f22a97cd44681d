// halsh_ctrl sequence testbench
`timescale 1ns / 1ps

module halsh_ctrl_tb;

  localparam real PERIOD = 1000.0;
  localparam real READ_DELAY = 450.0;
  localparam real SEL_SETTLE = 10.0;
  localparam int SAMPLES = 8;
  localparam int RECORD = 600;
  localparam int CHANNELS = 4;

  // model parameters, also used by the checks
  localparam real GAIN = 0.998;
  localparam real OFFSET = 1.5e-3;
  localparam real STEP = 0.5e-3;
  localparam real A2 = 0.01;
  localparam real A3 = -0.02;
  localparam real REFERENCE = 0.4;
  localparam logic [4:0] CODE = 5'd16;

  // channel inputs, 0.1 V or more from each other and from the test sources
  localparam real LEVEL0 = 0.10;
  localparam real LEVEL1 = -0.15;
  localparam real LEVEL2 = 0.20;
  localparam real LEVEL3 = -0.25;

  // A sample from the wrong group moves a mean by 50 mV or more.
  localparam real TOLERANCE = 1e-3;

  logic clk = 1'b1;
  logic rst_n = 1'b1;
  logic test = 1'b0;
  logic scan = 1'b0;
  logic [1:0] chan = 2'd0;
  logic [1:0] sel;
  logic [1:0] ch;
  logic busy;
  real vin0 = LEVEL0;
  real vin1 = LEVEL1;
  real vin2 = LEVEL2;
  real vin3 = LEVEL3;
  real vref = REFERENCE;
  real vout;

  int failures = 0;
  int falls = 0;
  int reads = 0;
  real last_rise = 0.0;
  logic [1:0] sel_at_fall[RECORD];
  logic [1:0] ch_at_fall[RECORD];
  logic busy_at_fall[RECORD];
  real vout_read[RECORD];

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

  halsh_model #(
      .GAIN(GAIN),
      .OFFSET(OFFSET),
      .STEP(STEP),
      .A2(A2),
      .A3(A3)
  ) model (
      .clk(clk),
      .sel(sel),
      .ch(ch),
      .trim(CODE),
      .vin0(vin0),
      .vin1(vin1),
      .vin2(vin2),
      .vin3(vin3),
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

  function automatic real level(input logic [1:0] channel);
    case (channel)
      2'd0: return LEVEL0;
      2'd1: return LEVEL1;
      2'd2: return LEVEL2;
      default: return LEVEL3;
    endcase
  endfunction

  // record SEL, CH and BUSY at each CLK fall, and the held value 450 ns later
  always @(posedge clk) last_rise = $realtime;

  always @(negedge clk) begin : record
    int index;
    index = falls;
    if (index < RECORD) begin
      sel_at_fall[index] = sel;
      ch_at_fall[index] = ch;
      busy_at_fall[index] = busy;
    end
    falls++;
    #(READ_DELAY);
    if (index < RECORD) vout_read[index] = vout;
    reads++;
  end

  // SEL moves only just after CLK rises, unless RST_N is low
  always @(sel)
    if (rst_n === 1'b1 && $realtime > 0.0 && $realtime - last_rise > SEL_SETTLE)
      fail($sformatf("SEL changed to %b %0.0f ns after CLK rose", sel, $realtime - last_rise));

  always @(ch)
    if (rst_n === 1'b1 && $realtime > 0.0 && $realtime - last_rise > SEL_SETTLE)
      fail($sformatf("CH changed to %b %0.0f ns after CLK rose", ch, $realtime - last_rise));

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

  // Check that SEL, CH and BUSY have returned and stay there.
  task automatic check_idle(input string cause, input int periods);
    repeat (periods) begin
      if (sel !== 2'b00 || ch !== 2'd0 || busy !== 1'b0)
        fail($sformatf("SEL %b CH %b BUSY %b after %s", sel, ch, busy, cause));
      #(PERIOD);
    end
  endtask

  // Check that CH takes CHAN at the first rising edge after it changed in track.
  task automatic check_follow(input int first, input logic [1:0] previous, input logic [1:0] channel);
    if (ch_at_fall[first] !== previous) fail($sformatf("CH %b before CHAN changed, sample %0d", ch_at_fall[first], first));
    for (int index = first + 1; index < first + 3; index++)
      if (ch_at_fall[index] !== channel) fail($sformatf("CH %b with CHAN %b, sample %0d", ch_at_fall[index], channel, index));
  endtask

  // Check CH stepping 0, 1, 2, 3 from the sample at first.
  task automatic check_steps(input int first, input int last, input logic [1:0] start);
    for (int index = first; index < last; index++)
      if (ch_at_fall[index] !== start + 2'(index - first))
        fail($sformatf("CH %b instead of %b in the scan, sample %0d", ch_at_fall[index], start + 2'(index - first), index));
  endtask

  // Check a change of SCAN: lead samples of the old rule, then the new rule.
  // Each rule is a start channel and a step of 0 (CHAN) or 1 (scan).
  task automatic check_handover(input int first, input int last, input int lead, input logic [1:0] old_start,
                                input logic [1:0] old_step, input logic [1:0] new_start, input logic [1:0] new_step);
    int switch_index;
    logic [1:0] expected;
    if (last - first < lead + 5) fail("too few samples after the SCAN change");
    switch_index = first + lead;
    for (int index = first; index < last; index++) begin
      if (index < switch_index) expected = old_start + 2'(index - first) * old_step;
      else expected = new_start + 2'(index - switch_index) * new_step;
      if (ch_at_fall[index] !== expected)
        fail($sformatf("CH %b instead of %b after SCAN changed, sample %0d", ch_at_fall[index], expected, index));
    end
  endtask

  // Check every input sample against its channel's input.
  task automatic check_inputs();
    real expected;
    int inputs = 0;
    for (int index = 0; index < reads && index < RECORD; index++) begin
      if (sel_at_fall[index] === 2'b00) begin
        inputs++;
        if ($isunknown(ch_at_fall[index])) begin
          fail($sformatf("CH %b at input sample %0d", ch_at_fall[index], index));
        end else begin
          expected = held(level(ch_at_fall[index]));
          if ((vout_read[index] - expected) > TOLERANCE || (expected - vout_read[index]) > TOLERANCE)
            fail($sformatf("sample %0d of channel %0d held %0.6f V, expected %0.6f V", index, ch_at_fall[index],
                           vout_read[index], expected));
        end
      end
    end
    $display("input samples checked: %0d", inputs);
  endtask

  task automatic rise_then(input real delay);
    @(posedge clk);
    #(delay);
  endtask

  initial begin : stimulus
    int first;
    logic [1:0] previous;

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

    // CHAN followed with SCAN low, each change early in track, TEST low from here
    $display("CHAN with SCAN low");
    test = 1'b0;
    for (int step = 1; step <= CHANNELS; step++) begin
      previous = chan;
      rise_then(100.0);
      first = falls;
      chan = 2'(step * 3);
      repeat (3) @(posedge clk);
      check_follow(first, previous, chan);
    end
    if (chan !== 2'd0) fail("CHAN did not end at 0");

    // scan from channel 2, raised late in track, with CHAN changing while it runs
    $display("scan");
    rise_then(200.0);
    chan = 2'd2;
    rise_then(333.0);
    first = falls;
    scan = 1'b1;
    repeat (5) @(posedge clk);
    rise_then(100.0);
    chan = 2'd1;
    repeat (8) @(posedge clk);
    check_handover(first, falls, 3, 2'd2, 2'd0, 2'd0, 2'd1);

    // test sequence during the scan, TEST raised in hold
    $display("test sequence during the scan");
    rise_then(800.0);
    first = falls;
    test = 1'b1;
    repeat (3 + 3 * SAMPLES + 4) @(posedge clk);
    check_sequence(first, falls);
    check_steps(first, falls, ch_at_fall[first]);
    rise_then(100.0);
    test = 1'b0;
    repeat (3) @(posedge clk);

    // RST_N low during the scan, which starts again from channel 0 after the release
    $display("RST_N low during the scan");
    rise_then(50.0);
    rst_n = 1'b0;
    #1;
    check_idle("RST_N fell during the scan", 2);
    rise_then(50.0);
    rst_n = 1'b1;
    rise_then(50.0);
    first = falls;
    repeat (8) @(posedge clk);
    check_handover(first, falls, 2, chan, 2'd0, 2'd0, 2'd1);

    // SCAN falling late in track, CHAN two channels on from CH
    $display("SCAN falling");
    rise_then(333.0);
    first = falls;
    chan = ch + 2'd2;
    scan = 1'b0;
    repeat (8) @(posedge clk);
    #(READ_DELAY + 10.0);
    check_handover(first, falls, 3, ch_at_fall[first], 2'd1, chan, 2'd0);

    // every input sample from its own channel
    check_inputs();

    // SEL and CH window violations found by the model
    if (falls > RECORD) fail("record overflow");
    $display("SEL window violations: %0d", model.sel_violations);
    $display("CH window violations: %0d", model.ch_violations);
    failures += model.sel_violations + model.ch_violations;
    $display("failures counted: %0d", failures);
    $finish;
  end

endmodule
