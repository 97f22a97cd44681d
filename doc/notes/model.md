# halsh real-number model

model/halsh_model.sv is a real-number SystemVerilog model of the track-and-hold. You use it in logic benches around the controller and for records too long to simulate on transistors. It runs in Icarus (`iverilog -g2012`), with real-valued input and output ports.

At each CLK fall the model takes the source selected by SEL at the sample instant, which lies APERTURE after the CLK fall, and computes the held value

    held = GAIN·v + OFFSET + (code − 15.5)·STEP + A2·v² + A3·v³ + n

where v is the input of the channel in CH (SEL = 00), zero (01), +vref (10) or −vref (11), code is TRIM, and n is a Gaussian sample of variance 2kT/(BETA·CS) when NOISE = 1. The output is 0 while CLK is high, as the output short holds it. When PH2 rises, the output slews at SLEW toward the held value until it is within SLEW·TAU of it, and then settles exponentially with TAU. The held value is read 450 ns after the CLK fall.

Each input is interpolated from the (time, value) points that arrive on it, so you must drive a changing input on a grid fine enough for linear interpolation (0.1 ns in the comparison, 1 ns in the long record). A constant input needs only its one value. At most 4096 points are kept for each input, which covers the few nanoseconds that the model looks back. The four inputs are separate real ports, vin0 to vin3, one for each input pair of halsh_top.

## Ports

| Port | Type | Meaning |
|---|---|---|
| clk | logic | master clock, track while high, sample at its fall |
| sel[1:0] | logic | 00 input, 01 shorted input, 10 +reference, 11 −reference |
| ch[1:0] | logic | channel held when SEL is 00 (CH1, CH0 of halsh_top) |
| trim[4:0] | logic | offset-trim code |
| vin0 to vin3 | real | differential input of each channel at its source (IN0P − IN0N and so on), V |
| vref | real | bench reference REFP − REFN, V (0.4 V) |
| vout | real | differential output OUTP − OUTN, V |

The integer sel_violations counts every change of SEL from a known value between 100 ns before a CLK fall and the PH1 fall after it, and each one is reported with $error. The integer ch_violations counts the changes of CH in the same window, whatever SEL is, because the controller must keep both out of it. A logic bench reads them as halsh_model.sel_violations and halsh_model.ch_violations. An unknown SEL or TRIM at the sample instant is also reported with $error, and so is an unknown CH when SEL is 00.

## Parameters

The model bench takes every parameter from transistor runs at its corner and passes them to the testbench. The defaults in the model are the values of the run named under Results.

| Parameter | Unit | Meaning | How it is taken | tt |
|---|---|---|---|---|
| GAIN | V/V | linear gain | cubic fit of seven DC input levels from −0.5 to +0.5 V through the input path | 1.00003 |
| OFFSET | V | output offset at code 15.5 | constant term of the same fit, less 0.5·STEP for TRIM = 16 | 47.5 µV |
| STEP | V | output change per trim code | shorted input held at TRIM = 16 and 0 | 0.487 mV |
| A2 | 1/V | second-order term | cubic fit | 3.0e-7 |
| A3 | 1/V² | third-order term | cubic fit | −9.30e-5 |
| APERTURE | ns | sample instant after the CLK fall (PH1A fall less the input's RC lag) | six ramps of ±1.5 V/µs through −0.25, 0 and +0.25 V, each held value turned back into its input by the cubic fit | −6.392 |
| PH1A_DELAY | ns | PH1A fall after the CLK fall | edges at VDD/2 in the parameter run | 0.559 |
| PH1_DELAY | ns | PH1 fall after the CLK fall | same | 1.687 |
| PH2_DELAY | ns | PH2 rise after the CLK fall | same | 2.492 |
| TAU | ns | settling time constant | log-linear fit of the distance to the read value from 5 % to 0.1 % of the step, ±0.5 V holds | 19.45 |
| SLEW | V/µs | slew rate | mean slope from 20 to 60 % of the way, same holds | 5.21 |
| BETA | | feedback factor | hold-phase .ac at 10 kHz around the transient operating point, as in the noise bench | 0.8284 |
| CS | F | sampling capacitance a side | cap_cmim units on SUMP at the corner's capacitor density | 2.542 pF |
| TEMPERATURE | °C | temperature of the kT/C noise | the corner | 27 |
| NOISE | | 1 adds the kT/C sample | 0 in the comparison, 1 in the long record | |
| SEED | | seed of the noise | fixed at 1 | |

The shorted and reference holds through the test mux read an offset of 15.6 µV and a gain of 0.99965, against 47.5 µV and 1.00003 through the input path. The model takes its gain and offset from the input path because the comparison runs through the input switches, and the bench prints the test-mux readings as mux_offset_mv and mux_gain.

## Model bench

benches/model.py is a command bench that runs at tt only, because the specification compares the model with the transistors at the typical corner. It makes four ngspice runs of the whole circuit side by side, and two Icarus runs.

| Run | Contents |
|---|---|
| parameters | 24 periods: 3 lead-in, shorted input at TRIM = 16 and 0, +reference, −reference (two each), seven DC levels, six ramps. SEL and TRIM change 50 ns after CLK rises, the input 120 ns after CLK falls. |
| sine_1, sine_2 | the sfdr bench's stimulus: 468.75 kHz, 1 Vpp differential through 2 kΩ a side, in two runs of 16 held values, each after 2 lead-in periods. 16 periods are 7.5 periods of the sine, so sine_2 runs the inverted sine and its values are samples 17 to 32 of the record. |
| holdpoint and loop | the hold operating point at 2.75 µs and the two .ac runs that give β |
| model_sine | the model on the same sine, noise off, input on a 0.1 ns grid |
| model_long | 4096 held values at bin 1919 (468.51 kHz), noise on, input on a 1 ns grid |

The transistor runs sample channel 0, and the model testbench (model/halsh_model_tb.sv) drives the sine into vin0 with CH at 0 and holds vin1 to vin3 at 0 V.

The bench prints rms_error_mv (rms of model minus transistor held values over the 32 samples), max_error_mv, sfdr_4096_db (halsh.spectrum.sfdr_db of the long record), transistor_sfdr_db, and each parameter. The fits and the comparison are in python/halsh/model.py, with tests in tests/test_model.py. A 1 ns shift of a 469 kHz, 0.5 V amplitude record must read 1.04 mV rms, and a garbled, short or missing record must fail. The tests also run the model in Icarus: it must follow its equation on a sine, count SEL and CH changes in the window, and hold each channel's own ramp 6 ns before the CLK fall as CH steps through the four channels.

## Results

From `signoff sim signoff/halsh.toml model --corner tt`, folder build/signoff/model_split, with halsh_ota and halsh_switches from their merged extracted netlists.

| Figure | Value | Limit |
|---|---|---|
| rms_error_mv | 0.0887 | at most 0.4 (model_agreement) |
| max_error_mv | 0.126 | |
| sfdr_4096_db | 99.66 | at least 72 (model_sfdr, stretch) |
| transistor_sfdr_db | 102.82 | |
| ktc_uv | 62.7 | |

ngspice took 536 s of analysis time (parameters 161 s, sine_1 and sine_2 134 s each, holdpoint 106 s), and Icarus about 17 s. A single sine run of 32 values took 234 s and gave the same rms_error_mv, with transistor_sfdr_db 103.04.

These figures come from the single-input model, and the model bench has not been run again since the model gained its four inputs. With the same parameters, noise on and the sine on a 1 ns grid, 512 held values of the four-input model and testbench are identical, to the last digit, to those of the single-input model and its testbench at commit adc739d. That Icarus run took 2.3 s against 1.4 s, because every input point now goes into a history of its own input.

Almost all of the error is in phase with the input. The 2 kΩ source and the sampling network form a low-pass of about 7 ns, which delays the input and also lowers its amplitude by (ωτ)²/2, about 2.1e-4 at 469 kHz. The model's pure delay represents the first and not the second, so the model reads about 125 µV high at the peaks. What is left after the in-phase and quadrature parts are taken out is 1.6 µV rms.

The static fit is taken from values read 450 ns into the hold, so it already holds any settling residue at that instant, and the model adds its own residue on top. At tt that residue is below 1 nV. A design that settled late would see it counted twice.

## Design failures and fixes

- Slew rate. The first fit took the steepest 2 ns of each hold and read 21.7 V/µs. That is the jump of about 35 mV as PH2 closes the hold switches and the sampling capacitors share charge with the output load. The slew is now the mean slope from 20 to 60 % of the way to the final value, 5.2 V/µs, and the model's output then follows the transistors' within about 35 mV during the slew.
- Unknown check in Icarus. `$isunknown({sel, trim})` on the concatenation was true for known values in Icarus 13, and every sample raised an error. The model tests each vector on its own.
- Settling residue in the channel test. The first version of the test that steps CH read each held value 4 nV from its ramp, because with the default TAU a 0.7 V step is not within 1 nV 450 ns into the hold. The test sets TAU to 5 ns, so it checks the channel and the sample instant alone.

## Planted fault

tests/faults/boost_plate_on_vss.patch puts the bottom plate of each bootstrapped switch's boost capacitor on VSS instead of node X, in the schematic and in the layout script, so LVS still matches. The gate then sits near VDD instead of about VDD above the input, and the on-resistance follows the input level. The bench refits every parameter on the faulty circuit and still reads rms_error_mv = 18.2 mV (gain 1.0187, A3 = −0.218 /V², APERTURE = −20.7 ns with a 28 ns spread between the ramps). The fault is not subtle. In the same run the transistors' own 32-sample SFDR falls to 24.9 dB and the fitted gain is 1.9 % high, so the sfdr and gain rows are expected to fail as well.
