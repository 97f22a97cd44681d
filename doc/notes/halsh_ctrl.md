# halsh_ctrl

The controller chooses which of the four input channels halsh_top samples, and runs the test sequence. With SCAN low it passes CHAN on to CH, and with SCAN high it steps CH through the four channels, so each channel is sampled at 250 kS/s. The test sequence steps the test mux through the three sources that the trim procedure reads: the shorted input, the +reference and the −reference, eight samples each. The controller is written in SystemVerilog (rtl/halsh_ctrl.sv) and built from sg13g2_stdcell by the stock OpenROAD flow. Every register loads on the rising edge of CLK and has an asynchronous reset to RST_N. TEST and SCAN are asynchronous to CLK, and each passes two flip-flops before the controller acts on it.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk | input | 1 MHz master clock CLK, high is track |
| rst_n | input | asynchronous reset, active low |
| test | input | a rising edge starts one sequence |
| scan | input | high steps CH through channels 0 to 3, low passes CHAN on |
| chan[1:0] | input | channel chosen while SCAN is low |
| sel[1:0] | output | SEL1 and SEL0 to the test mux in halsh_switches |
| ch[1:0] | output | CH1 and CH0 of halsh_top, the channel sampled in the next track phase when SEL is 00 |
| busy | output | high while the sequence runs |

## Registers

| Register | Bits | Reset | Purpose |
|---|---|---|---|
| test_meta, test_sync | 1 each | 0 | two-flop synchroniser for TEST |
| test_last | 1 | 0 | test_sync one period late, to find its rising edge |
| sel | 2 | 00 | the source in force |
| count | 3 | 0 | samples held in the current group |
| busy | 1 | 0 | high when sel is not 00 |
| scan_meta, scan_sync | 1 each | 0 | two-flop synchroniser for SCAN |
| scan_last | 1 | 0 | scan_sync one period late, to find its rising edge |
| ch | 2 | 0 | the channel in force |

## Channels

halsh_top closes a channel's input switches only while PH1 is high, SEL is 00 and CH holds that channel's number. Channel 0 is the former INP, INN input.

With SCAN low, CH takes CHAN at every rising CLK edge. CHAN has no synchroniser, so you must change it in track, after a rising edge and well before the next one. The flow times it as an input launched up to 2 ns after CLK rises. The sample at the next CLK fall is then taken from the new channel.

With SCAN high, CH steps through the channels on every rising edge. Edges are counted from the first rising CLK edge after SCAN rises.

| Rising CLK edges | CH |
|---|---|
| 1 and 2 | CHAN, while SCAN passes the synchroniser |
| 3, 4, 5, 6 | 0, 1, 2, 3 |
| 7 on | 0, 1, 2, 3 again |

CHAN is ignored while SCAN is high. When SCAN falls, CH steps at two more edges and takes CHAN at the third.

A test sequence takes precedence, because halsh_top disconnects every channel while SEL is not 00. CH keeps stepping through the sequence and is not held. Every fourth sample then stays on the same channel, also across a sequence that TEST cuts short, so a receiver that sorts the samples by counting them never loses step, and the channel counter needs no gating by SEL. A whole sequence lasts 24 periods, a multiple of four, so after it CH is where it would have been if it had been held.

## Test sequence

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

SEL, CH and BUSY change only on the rising CLK edge, about 1 ns after it at the slow corner with 20 fF on each output. SEL and CH are therefore stable from about 500 ns before each CLK fall until well after PH1 has fallen, which keeps the sample instant clear of the 100 ns set-up window.

A change of TEST or SCAN, up or down, reaches SEL or CH at the third rising CLK edge after it, which is two to three periods later. The first shorted sample is held 2.5 to 3.5 periods after TEST rises, BUSY stays high for 24 periods, and SEL is back at 00 26 to 27 periods after TEST rises. Likewise the first sample of channel 0 in a scan is held 2.5 to 3.5 periods after SCAN rises.

RST_N low returns SEL and CH to 00 and BUSY to 0 at once, without waiting for CLK. Assert RST_N early in track (for example 50 ns after CLK rises), because SEL and CH then move outside the window around the sample instant. Hold TEST low while RST_N is low. If TEST is high when RST_N rises, the synchroniser starts from 0 and the controller sees a rising TEST, so a new sequence starts. SCAN may stay high through a reset. CH then takes CHAN at the first two rising edges after the release and starts the scan from channel 0 at the third.

## Verification

The logic bench (benches/logic.py) runs two testbenches in Icarus, first on the RTL and then on a gate netlist that yosys maps to sg13g2_stdcell at the typical corner. The gate netlist is simulated with the kit's cell models and no delays. The bench prints the number of failures and the number of unknown outputs.

The sequence testbench drives the real-number model with the controller's SEL and CH, TRIM at 16, a 0.4 V reference and the four channel inputs at 0.10, −0.15, 0.20 and −0.25 V. With SCAN low and CHAN at 0 it raises TEST, drops TEST in the +reference group, pulls RST_N low in the −reference group, and runs one more whole sequence after the reset. It then steps CHAN through 3, 2, 1 and 0, raises SCAN late in track with CHAN at 2 and changes CHAN to 1 during the scan, raises TEST in hold during the scan, pulls RST_N low during the scan, and lowers SCAN late in track with CHAN two channels on from CH. Each of the following counts as a failure:

- a group of other than eight samples, more than three input samples between TEST rising and the first shorted sample, BUSY not high exactly while SEL is not 00, or no input sample after the sequence
- SEL, CH or BUSY not back at 00, 00 and 0 three periods after TEST falls or one period after RST_N falls
- CH not holding CHAN from the first rising edge after CHAN changes
- CH not 0 at the third rising edge after SCAN rises or after RST_N rises with SCAN high, or not one channel on at every later edge, through the test sequence too
- CH not holding CHAN from the third rising edge after SCAN falls
- SEL or CH changing more than 10 ns after a rising CLK edge while RST_N is high
- a change of SEL or CH that the model counts in its window, or any other error from the model
- a group mean, read 450 ns after each CLK fall, more than 1 mV from the model's value
- an input sample more than 1 mV from the model's value for the channel in CH

The model's parameters in the testbench are GAIN = 0.998, OFFSET = 1.5 mV, STEP = 0.5 mV, A2 = 0.01 /V and A3 = −0.02 /V², so the expected means are 1.750 mV, 401.270 mV and −394.570 mV. A single sample taken from the wrong source moves a mean by at least 50 mV, and an input sample from the wrong channel or source moves by at least 99 mV.

The reset testbench starts with every register unknown, holds RST_N low for three periods with CHAN at 3, releases it, runs one sequence and then a scan of ten periods. It counts sel[1], sel[0], ch[1], ch[0] and busy each time one of them is unknown at a rising or falling CLK edge, from the first edge with RST_N low. Every edge with RST_N low at which SEL, CH and BUSY are not 00, 00 and 0 counts as a failure. It fails the run if the outputs were already known before the reset, because the test would then show nothing.

From `signoff sim signoff/halsh.toml logic --out build/signoff/ctrl_logic`, which took 2 s:

| Figure | RTL and gates |
|---|---|
| failures | 0 |
| reset_unknowns | 0 |
| input samples checked | 108 on each netlist |

The planted fault ctrl_sel_on_falling_edge clocks the SEL and BUSY registers on the falling edge. On a copy of the sources with its patch applied, `python3 benches/logic.py` printed failures = 100. On each netlist the model counted 18 SEL window violations, the testbench saw SEL move 500 ns after 18 rising edges, 9 group means were off by about 50 to 100 mV, and 5 input samples were off.

## Flow

benches/flow.py runs the stock ORFS flow from flow/config.mk through routing and the final report, in its own work folder under build/. It then loads the routed design with its SPEF into OpenROAD once for each corner, with that corner's Liberty alone and the 5 % derate, and prints the worst setup and hold slack. Recovery and removal on RST_N are part of these figures. Violations are the detailed router's DRC count plus the antenna violations found after routing.

| Setting | Value |
|---|---|
| Front end | yosys read_slang (SYNTH_HDL_FRONTEND = slang) |
| Clock constraint | 10 ns on clk, a hundredth of the 1 µs period |
| Input delay, RST_N, TEST, SCAN and CHAN | 0 to 2 ns after CLK rises, driven by sg13g2_buf_4 |
| Output delay and load | 0 to 2 ns, 20 fF |
| Derate | 0.95 early, 1.05 late |
| Corners | slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) |
| Slack margins | 0.1 ns for setup and hold |
| Die and core | 100 × 100 µm die, 64.3 × 60.5 µm core on the row grid |
| Clock tree | CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100 |
| Tracks | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, layer adjustment 0.3 |
| Fill | sg13g2_fill_1 and sg13g2_fill_2 |

From `signoff sim signoff/halsh.toml flow --out build/signoff/ctrl_flow`, which took 48 s on two cores:

| Figure | Value |
|---|---|
| violations | 0 |
| setup_slack_slow_ns | 6.682 |
| hold_slack_slow_ns | 0.290 |
| setup_slack_fast_ns | 7.445 |
| hold_slack_fast_ns | 0.122 |
| die_area_um2 | 10000 |
| core_area_um2 | 3890 |
| cell_count | 59 (14 flip-flops, fillers not counted) |

The worst setup path is the recovery check of RST_N, because the flow's hold repair put a delay cell on RST_N. The worst hold path is test_meta to test_sync in the TEST synchroniser. SEL reaches its pin 0.96 ns and CH 0.91 ns after CLK at the slow corner.

## Problems met

With the core sized by CORE_UTILIZATION, the core was about 51 µm wide, and the power grid stopped with PDN-0185. The platform's grid places its first TopMetal1 strap 13.6 µm into the core and needs 40 µm of strap width, so the core must be at least 54 µm wide. The die and core are now set by DIE_AREA and CORE_AREA. The channel logic added 13 cells and fits in the same core.

The first run of the test sequence during a scan found no sequence at all, because TEST was still high from the sequence after the reset, and the controller saw no rising edge. The testbench now takes TEST low when the channel checks begin, more than two periods before it raises TEST again.

The first check of a SCAN change accepted two or three samples of the old channel rule, and a controller with a single flip-flop on SCAN passed the scan start. The testbench now expects the exact number, which follows from where in the period it changes SCAN or releases RST_N.
