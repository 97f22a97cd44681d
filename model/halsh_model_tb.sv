// halsh model sine testbench
`timescale 1ns / 1ps

module halsh_model_tb #(
    // model
    parameter real GAIN = 1.0,
    parameter real OFFSET = 0.0,
    parameter real STEP = 0.5e-3,
    parameter real A2 = 0.0,
    parameter real A3 = 0.0,
    parameter real APERTURE = -4.0,
    parameter real PH1A_DELAY = 1.5,
    parameter real PH1_DELAY = 2.8,
    parameter real PH2_DELAY = 4.0,
    parameter real TAU = 18.0,
    parameter real SLEW = 25.0,
    parameter real BETA = 0.83,
    parameter real CS = 2.54e-12,
    parameter real TEMPERATURE = 27.0,
    parameter integer NOISE = 0,
    parameter integer SEED = 1,

    // stimulus and record
    parameter real AMPLITUDE = 0.5,         // V, differential
    parameter real FREQUENCY = 468750.0,    // Hz
    parameter real GRID = 0.1,              // ns between input points
    parameter real PERIOD = 1000.0,         // ns
    parameter real CLOCK_RISE = 0.5,        // ns into each period
    parameter real CLOCK_FALL = 500.5,      // ns into each period
    parameter real READ_DELAY = 450.0,      // ns after the CLK fall
    parameter integer LEAD_IN = 2,
    parameter integer COUNT = 32,
    parameter integer CODE = 16
);

    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    logic [1:0] sel = 2'b00;
    logic [1:0] ch = 2'b00;
    logic [4:0] trim = CODE;
    real vin0 = 0.0;
    real vin1 = 0.0;
    real vin2 = 0.0;
    real vin3 = 0.0;
    real vref = 0.4;
    real vout;

    string record_path;
    integer record;
    integer index;

    halsh_model #(
        .GAIN(GAIN), .OFFSET(OFFSET), .STEP(STEP), .A2(A2), .A3(A3),
        .APERTURE(APERTURE), .PH1A_DELAY(PH1A_DELAY), .PH1_DELAY(PH1_DELAY), .PH2_DELAY(PH2_DELAY),
        .TAU(TAU), .SLEW(SLEW), .BETA(BETA), .CS(CS), .TEMPERATURE(TEMPERATURE), .NOISE(NOISE), .SEED(SEED)
    ) dut (.clk(clk), .sel(sel), .ch(ch), .trim(trim), .vin0(vin0), .vin1(vin1), .vin2(vin2), .vin3(vin3),
           .vref(vref), .vout(vout));

    // Drive the sine into channel 0 on a fine grid
    initial forever begin
        vin0 = AMPLITUDE * $sin(2.0 * PI * FREQUENCY * $realtime * 1e-9);
        #(GRID);
    end

    // Clock
    initial begin
        #(CLOCK_RISE);
        forever begin
            clk = 1'b1;
            #(CLOCK_FALL - CLOCK_RISE);
            clk = 1'b0;
            #(PERIOD - CLOCK_FALL + CLOCK_RISE);
        end
    end

    // Write the held values at the read instants
    initial begin
        if (!$value$plusargs("record=%s", record_path))
            $fatal(1, "no +record=PATH given");
        record = $fopen(record_path, "w");
        if (record == 0)
            $fatal(1, "cannot write %s", record_path);
        $display("halsh_model_tb: %0d held values of a %0.6g Hz sine into %s", COUNT, FREQUENCY, record_path);
        for (index = 0; index < LEAD_IN + COUNT; index = index + 1) begin
            #(index * PERIOD + CLOCK_FALL + READ_DELAY - $realtime);
            if (index >= LEAD_IN)
                $fdisplay(record, "%.15e", vout);
        end
        $fclose(record);
        $display("halsh_model_tb: done at %0.1f ns, %0d SEL and %0d CH violations", $realtime,
                 dut.sel_violations, dut.ch_violations);
        $finish;
    end

endmodule
