// halsh track-and-hold model
`timescale 1ns / 1ps

module halsh_model #(
    // Defaults are the typical corner's values from the model bench, which passes its own at every run.

    // held value
    parameter real GAIN = 1.00003,          // V/V
    parameter real OFFSET = 47.5e-6,        // V at the output, trim code 15.5
    parameter real STEP = 0.487e-3,         // V per trim code
    parameter real A2 = 3.0e-7,             // 1/V
    parameter real A3 = -9.3e-5,            // 1/V^2

    // sample instant and clock phases, ns after the CLK fall
    // APERTURE is the PH1A fall less the input's RC lag, so it is negative with the 2 kohm source.
    parameter real APERTURE = -6.39,
    parameter real PH1A_DELAY = 0.559,
    parameter real PH1_DELAY = 1.687,
    parameter real PH2_DELAY = 2.492,

    // hold settling
    parameter real TAU = 19.4,              // ns
    parameter real SLEW = 5.21,             // V/us

    // sampled kT/C noise
    parameter real BETA = 0.828,
    parameter real CS = 2.542e-12,          // F
    parameter real TEMPERATURE = 27.0,      // degrees C
    parameter integer NOISE = 0,
    parameter integer SEED = 1
) (
    input  logic       clk,    // master clock, track while high, sample at its fall
    input  logic [1:0] sel,    // 00 input, 01 shorted (v_in = 0), 10 +reference, 11 -reference
    input  logic [1:0] ch,     // channel held when SEL = 00
    input  logic [4:0] trim,   // offset-trim code
    input  real        vin0,   // differential inputs at the sources (INkP - INkN), V
    input  real        vin1,
    input  real        vin2,
    input  real        vin3,
    input  real        vref,   // bench reference REFP - REFN, V (0.4 V)
    output real        vout    // differential output OUTP - OUTN, V (0 in track: output short)
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real NOISE_RMS = $sqrt(2.0 * BOLTZMANN * (TEMPERATURE + 273.15) / (BETA * CS));
    localparam real SETUP = 100.0;
    localparam real SETTLED = 1e-9;
    localparam real SETTLE_STEP = 0.5;
    localparam real SLEW_PER_NS = SLEW * 1e-3;
    localparam integer DEPTH = 4096;

    integer sel_violations = 0;
    integer ch_violations = 0;
    integer seed = SEED;

    real history_time [0:3][0:DEPTH-1];
    real history_value [0:3][0:DEPTH-1];
    integer history_count [0:3] = '{0, 0, 0, 0};
    integer newest [0:3] = '{-1, -1, -1, -1};

    real sel_changes [$];
    real ch_changes [$];
    logic [1:0] previous_sel = 2'bxx;
    logic [1:0] previous_ch = 2'bxx;
    bit window = 0;
    real fall_time = 0.0;
    real held = 0.0;
    event hold_start;

    initial begin
        vout = 0.0;
        if (APERTURE > PH1A_DELAY)
            $fatal(1, "APERTURE %0.3f ns lies after the PH1A fall at %0.3f ns", APERTURE, PH1A_DELAY);
        if (!(PH1A_DELAY <= PH1_DELAY && PH1_DELAY <= PH2_DELAY))
            $fatal(1, "phases out of order: PH1A %0.3f, PH1 %0.3f, PH2 %0.3f ns", PH1A_DELAY, PH1_DELAY, PH2_DELAY);
        if (TAU <= 0.0 || SLEW <= 0.0 || BETA <= 0.0 || BETA > 1.0 || CS <= 0.0)
            $fatal(1, "TAU, SLEW, CS must be positive and BETA in (0, 1]");
    end

    // Keep each input's history
    task automatic remember(integer channel, real value);
        newest[channel] = (newest[channel] + 1) % DEPTH;
        history_time[channel][newest[channel]] = $realtime;
        history_value[channel][newest[channel]] = value;
        if (history_count[channel] < DEPTH)
            history_count[channel] = history_count[channel] + 1;
    endtask

    always @(vin0) remember(0, vin0);
    always @(vin1) remember(1, vin1);
    always @(vin2) remember(2, vin2);
    always @(vin3) remember(3, vin3);

    function automatic real present_input(integer channel);
        case (channel)
            0: return vin0;
            1: return vin1;
            2: return vin2;
            default: return vin3;
        endcase
    endfunction

    // Interpolate one input at an earlier instant
    function automatic real input_at(integer channel, real instant);
        integer count;
        integer last;
        integer age;
        integer later;
        integer earlier;
        real fraction;
        count = history_count[channel];
        last = newest[channel];
        if (count == 0 || instant >= history_time[channel][last])
            return present_input(channel);
        for (age = 1; age < count; age = age + 1) begin
            later = (last - age + 1 + DEPTH) % DEPTH;
            earlier = (last - age + DEPTH) % DEPTH;
            if (history_time[channel][earlier] <= instant) begin
                fraction = (instant - history_time[channel][earlier])
                           / (history_time[channel][later] - history_time[channel][earlier]);
                return history_value[channel][earlier]
                       + fraction * (history_value[channel][later] - history_value[channel][earlier]);
            end
        end
        earlier = (last - count + 1 + DEPTH) % DEPTH;
        if (count == DEPTH)
            $error("input %0d history holds no point before %0.3f ns", channel, instant);
        return history_value[channel][earlier];
    endfunction

    function automatic real noise_sample();
        if (NOISE == 0)
            return 0.0;
        return NOISE_RMS * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Held value at the PH1A fall
    function automatic real held_value(real v);
        real code;
        code = trim;
        return GAIN * v + OFFSET + (code - 15.5) * STEP + A2 * v ** 2 + A3 * v ** 3 + noise_sample();
    endfunction

    function automatic real source_at(real instant);
        case (sel)
            2'b00: return input_at(ch, instant);
            2'b01: return 0.0;
            2'b10: return vref;
            default: return -vref;
        endcase
    endfunction

    // Count SEL and CH changes in the window around the sample instant
    // A change out of an unknown value is left to the check at the sample instant. CH is checked
    // whatever SEL is, as the controller must keep both out of the window.
    always @(sel) begin
        if (!$isunknown(previous_sel)) begin
            if (window) begin
                sel_violations = sel_violations + 1;
                $error("SEL changed at %0.3f ns, before PH1 fell after the CLK fall at %0.3f ns", $realtime, fall_time);
            end else begin
                sel_changes.push_back($realtime);
            end
        end
        previous_sel = sel;
    end

    always @(ch) begin
        if (!$isunknown(previous_ch)) begin
            if (window) begin
                ch_violations = ch_violations + 1;
                $error("CH changed at %0.3f ns, before PH1 fell after the CLK fall at %0.3f ns", $realtime, fall_time);
            end else begin
                ch_changes.push_back($realtime);
            end
        end
        previous_ch = ch;
    end

    // Sample, then start the hold
    always @(negedge clk) begin
        fall_time = $realtime;
        window = 1;
        while (sel_changes.size() > 0 && sel_changes[0] < fall_time - SETUP)
            void'(sel_changes.pop_front());
        while (sel_changes.size() > 0) begin
            sel_violations = sel_violations + 1;
            $error("SEL changed at %0.3f ns, less than %0.0f ns before the CLK fall at %0.3f ns",
                   sel_changes.pop_front(), SETUP, fall_time);
        end
        while (ch_changes.size() > 0 && ch_changes[0] < fall_time - SETUP)
            void'(ch_changes.pop_front());
        while (ch_changes.size() > 0) begin
            ch_violations = ch_violations + 1;
            $error("CH changed at %0.3f ns, less than %0.0f ns before the CLK fall at %0.3f ns",
                   ch_changes.pop_front(), SETUP, fall_time);
        end

        #(PH1A_DELAY);
        if ($isunknown(sel) || $isunknown(trim))
            $error("SEL %b or TRIM %b unknown at the sample instant", sel, trim);
        else if (sel == 2'b00 && $isunknown(ch))
            $error("CH %b unknown at the sample instant with SEL 00", ch);
        held = held_value(source_at(fall_time + APERTURE));

        #(PH1_DELAY - PH1A_DELAY);
        window = 0;

        #(PH2_DELAY - PH1_DELAY);
        -> hold_start;
    end

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Slew, then settle exponentially toward the held value
    // The slew gives way to the exponential where the distance left is SLEW * TAU.
    always @(hold_start) begin : settle
        real start, target, size, knee, slew_time, elapsed, distance;
        start = $realtime;
        target = held;
        size = magnitude(target);
        knee = SLEW_PER_NS * TAU;
        slew_time = size > knee ? (size - knee) / SLEW_PER_NS : 0.0;
        while (clk === 1'b0) begin
            elapsed = $realtime - start;
            if (elapsed < slew_time)
                distance = size - SLEW_PER_NS * elapsed;
            else
                distance = (size > knee ? knee : size) * $exp(-(elapsed - slew_time) / TAU);
            if (distance < SETTLED) begin
                vout = target;
                disable settle;
            end
            vout = target < 0.0 ? target + distance : target - distance;
            #(SETTLE_STEP);
        end
    end

    // Short the output in track
    always @(posedge clk)
        vout = 0.0;

endmodule
