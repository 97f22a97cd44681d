# halsh track-and-hold

halsh is a fully differential track-and-hold for IHP SG13G2. It sits between the programmable-gain
stage and the 12-bit SAR ADC of a multichannel biopotential front end, and holds a 1 Vpp differential
input at 1 MS/s for the ADC's capacitor DAC. Four differential input channels share the hold stage, and
a channel code on pins chooses the one sampled in each track phase. It uses sg13_lv devices only, runs
from one supply of 1.08 to 1.32 V and from −20 to 85 °C, and has a test mode through which a production
tester reads the offset and the gain and sets the offset trim.

Each side samples onto 2.52 pF of cap_cmim by bottom-plate sampling. The summing-node switch opens on an
advanced phase (PH1A) before the bootstrapped input switch, so the sample instant does not depend on the
signal. In hold each capacitor is flipped around a folded-cascode OTA with gain-boosted cascodes and
switched-capacitor common-mode feedback, so the gain is 1/(1 + 1/(Aβ)) and does not depend on capacitor
matching. A 5-bit current-steering DAC injects the offset trim into the OTA's folding nodes.

$run_line

## Block diagram

```
 IN0P..IN3N ─2k─┐                                            ┌─ OUTP ─ 2 pF (ADC)
 REFP,REFN ─────┤ switches  SIGP,SIGN ┌──────┐ SUMP,SUMN ┌─────┴────┐
 VCM ───────────┤ 4 × boot ───────────┤ caps ├───────────┤ ota+cmfb │  2 pF OUTP–OUTN (in caps)
 SEL1,SEL0 ─────┤ test mux ◄── OUTP,N └──────┘           └─────┬────┘
 CH1,CH0 ───────┘
             └──▲──────┘                        FOLDP,FOLDN ▲ └─ OUTN ─ 2 pF (ADC)
 CLK ─► clkgen ─┘ PH1 PH1A PH2 (+ inverses) ──► ota (CMFB)   │
 TRIM4..0 ─────────────────────────────────────────► trimdac ┘
 bias: constant-gm core, start-up, VCM = VDD/2, VCMI = VDD/4 ──► every block
 halsh_ctrl (sg13g2_stdcell): CLK RST_N TEST SCAN CHAN1,CHAN0 ─► SEL1,SEL0 CH1,CH0 BUSY
```

| Block | Contents |
|---|---|
| halsh_bias | constant-gm core on an rppd resistor with a start-up branch, cascode and trim biases, VCM and VCMI divider decoupled by cap_cmim |
| halsh_ota | folded cascode with a PMOS input pair, gain-boosted NMOS cascodes, two-pair switched-capacitor CMFB |
| halsh_clkgen | non-overlapping PH1, PH1A and PH2 with their inverses from CLK |
| halsh_switches | four pairs of bootstrapped input switches with their channel decode, bottom-plate switches, hold switches, output short, test multiplexer |
| halsh_caps | 4 × 4 common-centroid cap_cmim sampling array with a dummy ring, 2 pF output capacitor between OUTP and OUTN |
| halsh_trimdac | 31 PMOS unit sources in binary groups, steered between FOLDP and FOLDN |
| halsh_ctrl | production test sequencer in standard cells |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IN0P, IN0N ... IN3P, IN3N | input | four differential inputs, each 1 Vpp about VCM from a 2 kΩ source a side |
| REFP, REFN | input | test reference, REFP − REFN = 0.4 V about VCM |
| CLK | input | 1 MHz master clock, 50 % duty, high is track, low is hold |
| SEL1, SEL0 | input | 00 input, 01 shorted input (both sides to VCM), 10 +reference, 11 −reference |
| CH1, CH0 | input | channel sampled in the next track phase while SEL = 00, CH1 the MSB |
| TRIM4..TRIM0 | input | offset trim code, TRIM4 the MSB |
| OUTP, OUTN | output | held differential output, common mode VCM, for 2 pF a side |
| VCM | output | VDD/2 from the bias divider, a 44 kΩ source with 5 pF on chip. Drive only gates from it, because each µA drawn moves it by 44 mV. |

The controller halsh_ctrl is a separate standard-cell block. Its SEL and CH outputs drive SEL1, SEL0,
CH1 and CH0.

| Pin | Direction | Description |
|---|---|---|
| CLK | input | the same 1 MHz clock, rising edge active |
| RST_N | input | asynchronous reset, active low |
| TEST | input | a rising edge starts the test sequence |
| SCAN | input | high steps CH through the four channels, one each period |
| CHAN1, CHAN0 | input | channel given to CH while SCAN is low |
| SEL1, SEL0 | output | input selection for halsh_top |
| CH1, CH0 | output | channel code for halsh_top |
| BUSY | output | high while the sequence runs |

## Timing

| Phase | High during | Timing |
|---|---|---|
| PH1 | track | falls 1 to 4 ns after CLK falls |
| PH1A | track | falls 0.5 to 3 ns before PH1, which is the sample instant |
| PH2 | hold | rises 0.5 to 3 ns after PH1 falls, falls before PH1 and PH1A rise |

The held value is valid 450 ns after CLK falls, 50 ns before the next track starts. SEL and CH must be
stable from 100 ns before CLK falls until PH1 has fallen, so the controller changes them on CLK rising
only.

The output moves by (code − 15.5)·s with the trim code, where s is the trim step, so no code gives
exactly zero. The test sequence holds TRIM at 16 while it runs.

## Test mode

On a rising TEST, synchronised by two flip-flops, the controller sets SEL to 01 for 8 samples, 10 for 8
and 11 for 8, then back to 00, with BUSY high throughout. A group is the 8 samples held at the 8 CLK
falls after its SEL change. The trim procedure (python/halsh/trim.py) turns the three group means
into offset = mean(short) − (16 − 15.5)·s, gain = (mean(+) − mean(−))/(2 × 0.4 V) and
code = clamp(floor(16 − mean(short)/s + 0.5), 0, 31), with the nominal s = 0.5 mV. RST_N low returns
SEL to 00 within one period, and TEST falling returns it within three.

The testmode bench runs this sequence on the whole transistor circuit at tt, with the controller's RTL
acting during the run in Icarus through ngspice's d_cosim, and then holds shorted samples with the code
that the trim procedure returned. Each mismatch sample gives:

$testmode_table

## Four channels

A channel's pair of bootstrapped switches closes only while PH1 is high, SEL = 00 and CH holds its
number, so every channel sees the same sample instant, the PH1A fall. With SCAN high, synchronised by two
flip-flops, halsh_ctrl steps CH 0, 1, 2, 3, 0, … on every rising CLK edge, so each channel is sampled at
250 kS/s. With SCAN low, CH takes CHAN at each rising edge. CHAN has no synchroniser, so change it after
a rising CLK edge and well before the next falling one. A test sequence takes precedence, because the
inputs are disconnected while SEL is not 00.

The scan bench drives CH as the scan mode does and runs three passes in one deck at tt, slow_hot and
fast_hot. Channel 0 is held at 0 V and then at −0.5 V while channels 1 to 3 step between full-scale
levels, and crosstalk is the largest deviation of channel 0's held values from their mean. scan_error
compares every held value of channels 1 to 3 with its own input at the sample instant. In the last pass
CH stays at 0 and each off channel's pin stands 0.6 V from the sampled side, and off_input_current is the
largest mean current into such a pin over the last 300 ns of a track or a hold.

## Model

model/halsh_model.sv is a real-number model for Icarus. At each PH1A fall it holds
G·v_in(t − t_a) + V_os + (code − 15.5)·s + a2·v_in² + a3·v_in³ of the channel that SEL and CH select,
then slews and settles toward that value in hold, and can add seeded kT/C noise of variance 2kT/(β·Cs).
It also counts every SEL or CH change between 100 ns before a CLK fall and the PH1 fall. The model bench takes each parameter from runs of the
extracted macro at tt and compares the model with the transistors on the sfdr bench's stimulus:

$model_table

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | −20 to 85 °C |
| Input | 1 Vpp differential, common mode VCM ± 50 mV, 2 kΩ source each side |
| Load | 2 pF each output to ground |
| Clock | 1 MHz, 50 % duty |

The results below are judged at four corners:

$corner_table

## Results

$results_intro

$results_table

$results_notes

## Controller

$controller_text

$controller_table

## Area

$area_text

$area_table

## Plots

$plots

The layouts of the drawn blocks and of the macro:

$layout_plots
