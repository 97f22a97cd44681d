# halsh_ctrl

The test controller steps the test mux through the three sources that the trim procedure reads: the shorted input, the +reference and the −reference, eight samples each. It is written in SystemVerilog (rtl/halsh_ctrl.sv) and built from sg13g2_stdcell by the stock OpenROAD flow. Every register loads on the rising edge of CLK and has an asynchronous reset to RST_N. TEST is asynchronous to CLK and passes two flip-flops before the sequencer sees it.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk | input | 1 MHz master clock CLK, high is track |
| rst_n | input | asynchronous reset, active low |
| test | input | a rising edge starts one sequence |
| sel[1:0] | output | SEL1 and SEL0 to the test mux in halsh_switches |
| busy | output | high while the sequence runs |

## Registers

| Register | Bits | Reset | Purpose |
|---|---|---|---|
| test_meta, test_sync | 1 each | 0 | two-flop synchroniser for TEST |
| test_last | 1 | 0 | test_sync one period late, to find its rising edge |
| sel | 2 | 00 | the source in force |
| count | 3 | 0 | samples held in the current group |
| busy | 1 | 0 | high when sel is not 00 |

## Sequence

Edges are counted from the first rising CLK edge after TEST rises. A group is the eight samples held at the CLK falls that follow its SEL change.

| Rising CLK edges | SEL | BUSY | Source sampled |
|---|---|---|---|
| 1 and 2 | 00 | 0 | input, while TEST passes the synchroniser |
| 3 to 10 | 01 | 1 | shorted input |
| 11 to 18 | 10 | 1 | +reference |
| 19 to 26 | 11 | 1 | −reference |
| 27 on | 00 | 0 | input |

After the sequence SEL stays at 00 while TEST is high. You start another sequence by taking TEST low for at least two periods and raising it again. TRIM must be held at 16 for the whole sequence, because the trim procedure assumes that code was in force.

## Timing

SEL and BUSY change only on the rising CLK edge, about 1 ns after it at the slow corner with 20 fF on each output. SEL is therefore stable from about 500 ns before each CLK fall until well after PH1 has fallen, which keeps the sample instant clear of the 100 ns set-up window.

A change of TEST, up or down, reaches SEL at the third rising CLK edge after it, which is two to three periods later. The first shorted sample is held 2.5 to 3.5 periods after TEST rises, BUSY stays high for 24 periods, and SEL is back at 00 26 to 27 periods after TEST rises.

RST_N low returns SEL to 00 and BUSY to 0 at once, without waiting for CLK. Assert RST_N early in track (for example 50 ns after CLK rises), because SEL then moves outside the window around the sample instant. Hold TEST low while RST_N is low. If TEST is high when RST_N rises, the synchroniser starts from 0 and the controller sees a rising TEST, so a new sequence starts.

## Verification

The logic bench (benches/logic.py) runs two testbenches in Icarus, first on the RTL and then on a gate netlist that yosys maps to sg13g2_stdcell at the typical corner. The gate netlist is simulated with the kit's cell models and no delays. The bench prints the number of failures and the number of unknown outputs.

The sequence testbench drives the real-number model with the controller's SEL, TRIM at 16, a 0.4 V reference and a zero input. It raises TEST, drops TEST in the +reference group, pulls RST_N low in the −reference group, and runs one more whole sequence after the reset. Each of the following counts as a failure:

- a group of other than eight samples, more than three input samples between TEST rising and the first shorted sample, BUSY not high exactly while SEL is not 00, or no input sample after the sequence
- SEL or BUSY not back at 00 and 0 three periods after TEST falls or one period after RST_N falls
- SEL changing more than 10 ns after a rising CLK edge while RST_N is high
- a change of SEL that the model counts in its window, or any other error from the model
- a group mean, read 450 ns after each CLK fall, more than 1 mV from the model's value

The model's parameters in the testbench are GAIN = 0.998, OFFSET = 1.5 mV, STEP = 0.5 mV, A2 = 0.01 /V and A3 = −0.02 /V², so the expected means are 1.750 mV, 401.270 mV and −394.570 mV. A single sample taken from the wrong source moves a mean by at least 50 mV.

The reset testbench starts with every register unknown, holds RST_N low for three periods, releases it and runs one sequence. It counts sel[1], sel[0] and busy each time one of them is unknown at a rising or falling CLK edge, from the first edge with RST_N low. It fails the run if the outputs were already known before the reset, because the test would then show nothing.

| Figure | RTL and gates |
|---|---|
| failures | 0 |
| reset_unknowns | 0 |

The planted fault ctrl_sel_on_falling_edge clocks the SEL and BUSY registers on the falling edge. With it the bench printed failures = 68: the model counted 14 window violations on each netlist, and every group mean was off by about 50 to 100 mV.

## Flow

benches/flow.py runs the stock ORFS flow from flow/config.mk through routing and the final report, in its own work folder under build/. It then loads the routed design with its SPEF into OpenROAD once for each corner, with that corner's Liberty alone and the 5 % derate, and prints the worst setup and hold slack. Recovery and removal on RST_N are part of these figures. Violations are the detailed router's DRC count plus the antenna violations found after routing.

| Setting | Value |
|---|---|
| Front end | yosys read_slang (SYNTH_HDL_FRONTEND = slang) |
| Clock constraint | 10 ns on clk, a hundredth of the 1 µs period |
| Input delay, RST_N and TEST | 0 to 2 ns after CLK rises, driven by sg13g2_buf_4 |
| Output delay and load | 0 to 2 ns, 20 fF |
| Derate | 0.95 early, 1.05 late |
| Corners | slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) |
| Slack margins | 0.1 ns for setup and hold |
| Die and core | 100 × 100 µm die, 64.3 × 60.5 µm core on the row grid |
| Clock tree | CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100 |
| Tracks | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, layer adjustment 0.3 |
| Fill | sg13g2_fill_1 and sg13g2_fill_2 |

The flow took about one minute on two cores. Results of the run signoff sim, build/signoff/flow_helper2:

| Figure | Value |
|---|---|
| violations | 0 |
| setup_slack_slow_ns | 6.928 |
| hold_slack_slow_ns | 0.301 |
| setup_slack_fast_ns | 7.549 |
| hold_slack_fast_ns | 0.127 |
| die_area_um2 | 10000 |
| core_area_um2 | 3890 |
| cell_count | 46 (9 flip-flops, fillers not counted) |

The worst setup path is the recovery check of RST_N, because the flow's hold repair put a delay cell on RST_N.

## Problems met

With the core sized by CORE_UTILIZATION, the core was about 51 µm wide, and the power grid stopped with PDN-0185. The platform's grid places its first TopMetal1 strap 13.6 µm into the core and needs 40 µm of strap width, so the core must be at least 54 µm wide. The die and core are now set by DIE_AREA and CORE_AREA.
