// halsh test sequencer

module halsh_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       scan,
    input  logic [1:0] chan,
    output logic [1:0] sel,
    output logic [1:0] ch,
    output logic       busy
);

  localparam logic [1:0] SEL_INPUT = 2'b00;
  localparam logic [1:0] SEL_SHORT = 2'b01;
  localparam logic [1:0] SEL_MINUS = 2'b11;
  localparam int SAMPLES = 8;

  logic test_meta, test_sync, test_last;
  logic scan_meta, scan_sync, scan_last;
  logic [2:0] count;
  logic [1:0] sel_next;
  logic [2:0] count_next;

  // synchronise TEST and find its rising edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {test_meta, test_sync, test_last} <= 3'b000;
    else {test_meta, test_sync, test_last} <= {test, test_meta, test_sync};

  // shorted, +reference and -reference for eight samples each, then the input again
  always_comb begin
    sel_next = sel;
    count_next = count;
    if (!test_sync) begin
      sel_next = SEL_INPUT;
      count_next = '0;
    end else if (!test_last) begin
      sel_next = SEL_SHORT;
      count_next = '0;
    end else if (sel != SEL_INPUT) begin
      count_next = count + 3'd1;
      if (count == 3'(SAMPLES - 1)) sel_next = (sel == SEL_MINUS) ? SEL_INPUT : sel + 2'd1;
    end
  end

  // SEL and BUSY change on the rising edge only, half a period before the sample instant
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sel <= SEL_INPUT;
      count <= '0;
      busy <= 1'b0;
    end else begin
      sel <= sel_next;
      count <= count_next;
      busy <= sel_next != SEL_INPUT;
    end

  // synchronise SCAN and find its rising edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {scan_meta, scan_sync, scan_last} <= 3'b000;
    else {scan_meta, scan_sync, scan_last} <= {scan, scan_meta, scan_sync};

  // CHAN while SCAN is low, otherwise channels 0 to 3 in turn
  // CH keeps stepping through a test sequence, so that every fourth sample stays on one channel.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ch <= 2'd0;
    else if (!scan_sync) ch <= chan;
    else if (!scan_last) ch <= 2'd0;
    else ch <= ch + 2'd1;

endmodule
