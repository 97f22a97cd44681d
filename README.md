# halsh

halsh is a fully differential track-and-hold for the IHP SG13G2 process. It sits between the
programmable-gain stage and the 12-bit SAR ADC of a multichannel biopotential wearable, and holds a
1 Vpp differential input at 1 MS/s for the ADC's capacitor DAC. It uses sg13_lv devices only and runs
from 1.08 to 1.32 V and from -20 to 85 °C.

Each side samples onto 2.52 pF of cap_cmim with bottom-plate sampling. The summing-node switch opens
first, on the advanced phase PH1A, so the charge on the capacitor is frozen at that edge and does not
depend on the signal-dependent resistance of the input switch. In hold the capacitors are flipped
around a folded-cascode OTA, so the held value is the sampled input times 1/(1 + 1/(Aβ)) and does not
depend on capacitor matching. A test mode selects a shorted input or a bench reference, through which
the production tester reads offset and gain and sets a 5-bit offset trim.

## Block diagram

```
 INP,INN ─2k─┐                                               ┌─ OUTP ─ 2 pF (ADC)
 REFP,REFN ──┤ switches   SIGP,SIGN ┌──────┐ SUMP,SUMN ┌─────┴────┐
 VCM ────────┤ bootstrap ───────────┤ caps ├───────────┤ ota+cmfb │  1 pF OUTP-OUTN (in caps)
 SEL1,SEL0 ──┤ test mux  ◄── OUTP,N └──────┘           └─────┬────┘
             └──▲──────┘                        FOLDP,FOLDN ▲ └─ OUTN ─ 2 pF (ADC)
 CLK ─► clkgen ─┘ PH1 PH1A PH2 (+ inverses) ──► ota (CMFB)   │
 TRIM4..0 ─────────────────────────────────────────► trimdac ┘
 bias: constant-gm core, start-up, VCM = VDD/2, VCMI = VDD/4 ──► every block
```

| Block | File | Contents |
|---|---|---|
| halsh_bias | spice/halsh_bias.spice | PMOS constant-gm core on rppd with start-up, OTA bias mirrors, trim unit bias VBT, rhigh divider for VCM and VCMI |
| halsh_ota | spice/halsh_ota.spice | folded cascode, PMOS input pair, gain-boosted NMOS cascodes, two-pair switched-capacitor CMFB |
| halsh_clkgen | spice/halsh_clkgen.spice | cross-coupled NAND non-overlap generator for PH1, PH1A and PH2 |
| halsh_switches | spice/halsh_switches.spice | bootstrapped input switches, bottom-plate switches, hold and short switches, test multiplexer and SEL decode |
| halsh_caps | spice/halsh_caps.spice | 2 × 8 sampling units in a common-centroid array with dummies, 1 pF output capacitor |
| halsh_trimdac | spice/halsh_trimdac.spice | 31 PMOS unit sources in binary groups steered into the folding nodes |

halsh_core (switches, caps and OTA) and halsh_top (everything) are the two levels above the blocks.

## Pins of halsh_top

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | differential input, 1 Vpp about VCM, from a 2 kΩ source each |
| REFP, REFN | input | bench reference for the test mode, REFP - REFN = 0.4 V about VCM |
| CLK | input | 1 MHz master clock, 50 % duty, high is track, low is hold |
| SEL1, SEL0 | input | 00 input, 01 shorted input (both sides to VCM), 10 +reference, 11 -reference |
| TRIM4..TRIM0 | input | offset trim code, TRIM4 the MSB. The output moves by (code - 15.5)·s |
| OUTP, OUTN | output | held differential output, common mode VCM, for 2 pF a side |
| VCM | output | VDD/2, decoupled on chip |

The held value is valid 450 ns after CLK falls. SEL must be stable from 100 ns before CLK falls until
PH1 has fallen, so change it on the rising CLK edge. TRIM = 16 is the code in force for every untrimmed
reading.

## Getting started

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in
requirements.txt, GNU make, and `signoff`, the project's sign-off command, which judges every figure
against the locked limits. Two commands cover the normal work:

```
make signoff      # the main job: signoff run signoff/halsh.toml, every bench at every corner
make test         # the tests of the Python measurement code
```

`make sim BENCH=hold CORNER=tt` runs one bench at one corner while you work. The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. This first cut ends SIGNOFF OPEN:
what is not met or not built yet stands in signoff/pending, which CI prints.

## Results

The figures below come from one whole `signoff run signoff/halsh.toml` at commit 5399b3e, on this
machine with 8 cores (534 s of wall time), and every one of them is from the schematic: no block is
drawn yet. tools/datasheet.py writes both tables from that run's report and logs. The run ended
SIGNOFF OPEN. Each row is judged at tt, slow_cold and fast_hot, and the offset rows over 10 fixed-seed
mismatch samples at each of them.

| Corner | Process | VDD | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 °C | typical |
| slow_cold | ss | 1.08 V | -20 °C | wcs |
| fast_hot | ff | 1.32 V | 85 °C | bcs |

| Row | Result | Worst case, from the schematic |
|---|---|---|
| function_tt | met | 0.538926 mV (at most 5) at tt |
| function | met | 0.662145 mV (at most 5) at slow_cold; 3 values from 0.50985 to 0.66214 |
| testmode_tt | open | there is no [[bench]] named testmode yet |
| startup | met | 1.9505 us (at most 10) at tt; 3 values from 0.9505 to 1.9505 |
| pm_hold | met | 85.9753 deg (at least 55) at fast_hot; 3 values from 85.975 to 86.216 |
| pm_cm | met | 77.5295 deg (at least 55) at slow_cold; 3 values from 77.529 to 85.206 |
| settling | met | 168.614 ns (at most 400) at slow_cold; 3 values from 91.528 to 168.61 |
| sfdr | met | 99.1942 dB (at least 66) at slow_cold; 3 values from 99.194 to 106.15 |
| noise | met | 129.954 uV (at most 150) at fast_hot temp=85; 3 values from 122.36 to 129.95 |
| offset_trimmed | met | 0.344749 mV (at most 1) at slow_cold sample 2; 30 values from 0.0092392 to 0.34475 |
| trim_step | met | 0.502095 mV (at most 0.8) at fast_hot; 3 values from 0.49618 to 0.50209 |
| gain_error | met | 0.0366332 % (at most 0.25) at fast_hot; 3 values from 0.033033 to 0.036633 |
| supply_current | met | 134.212 uA (at most 550) at tt |
| model_agreement | open | there is no [[bench]] named model yet |
| logic_bench | open | there is no [[bench]] named logic yet |
| logic_reset | open | there is no [[bench]] named logic yet |
| flow_violations | open | there is no [[bench]] named flow yet |
| flow_setup_slow | open | there is no [[bench]] named flow yet |
| flow_hold_slow | open | there is no [[bench]] named flow yet |
| flow_setup_fast | open | there is no [[bench]] named flow yet |
| flow_hold_fast | open | there is no [[bench]] named flow yet |
| offset_untrimmed (stretch) | printed | measured on the schematic: 1.37538 mV (no limit) at tt sample 1; 30 values from 0.017666 to 2.0574 |
| model_sfdr (stretch) | printed | not measured: there is no [[bench]] named model yet |
| droop (stretch) | printed | met on the schematic: 0.326796 uV (at most 50) at slow_cold temp=85; 3 values from 0.013639 to 0.3268 |

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in transient. The noise bench takes the hold-phase operating point from a transient, runs .noise
from 1 Hz to 100 MHz on the differential output, and adds the sampled kT/C term 2kT/(β·Cs) with Cs at the
corner's capacitor density and β from the same operating point. Below 1 kHz .noise integrates leakage
onto the summing nodes as if they were never reset, so that term is fitted and taken out, as the design notes of the benches explain.

The offset bench sets the code as the production test does. It holds three shorted samples at 27 °C and
1.2 V with TRIM = 16 on the corner's process and mismatch sample, computes the code with the nominal step of
0.5 mV, and then holds shorted samples at the corner with TRIM = 16 and with that code. The trim bench
holds codes 0, 1, 2, 4, 8, 16 and 31, takes each binary group's weight, and reports the largest of the 31
adjacent steps, so that one group that is too strong shows at its carry.

### Switch on-resistance at slow_cold

From `make switches` (the switches_ron testbench at ss, -20 °C, 1.08 V) at commit 5399b3e.

| Switch | Signal range | Worst on-resistance | Budget |
|---|---|---|---|
| Bootstrapped input (INP, INN) | 0.22 to 0.86 V | 142 Ω (spread 24 %) | 300 Ω |
| Hold switch, NMOS 10/0.5 with PMOS 20/0.3 | 0.29 to 0.79 V | 683 Ω | 2 kΩ |
| Output short, NMOS 4/0.5 with PMOS 8/0.3 | VCM | 2.36 kΩ | 5 kΩ |
| Test multiplexer, NMOS 3/0.5 with PMOS 6/0.3 | VCM ± 0.2 V | 3.99 kΩ | 10 kΩ |
| Bottom-plate switch, NMOS 4/0.15 | VCMI | 472 Ω | |

### CPU cost of the benches

CPU seconds are ngspice's own analysis time, summed over every deck of the bench at every corner and
sample. Time points are the accepted transient steps. The whole run takes 68 CPU minutes, within the
90-minute CPU budget of the whole run.

| Bench | Runs | CPU seconds | Time points |
|---|---|---|---|
| droop | 3 | 49 | 14758 |
| gain | 3 | 76 | 22316 |
| hold | 3 | 191 | 48069 |
| noise | 3 | 299 | 85468 |
| offset | 30 | 2064 | 530991 |
| settle | 3 | 145 | 38208 |
| sfdr | 3 | 620 | 156464 |
| stability | 3 | 285 | 85561 |
| startup | 3 | 224 | 56622 |
| trim | 3 | 148 | 39370 |
| all | | 4101 (68.3 minutes) | |

## Open items

Everything that is not met or not built yet stands in signoff/pending with its reason: the test
controller and its flow, the real-number model, the drawn cells and their extraction, three of the four
planted faults, and the crossing runs outside the three corners. The planted fault that is in,
trim_msb_extra_unit, gives the 16-unit trim group a 17th unit, and the run must see trim_step fail with
it. The design notes in doc/notes keep each design failure met so far with its cause and fix, and
doc/design_review.rst keeps the review of the plan.

## Repository

| Folder | Contents |
|---|---|
| spice | the six blocks, halsh_core and halsh_top |
| benches | whole-circuit testbenches (decks and Python command benches), with shared includes |
| benches/blocks | block testbenches and their configuration (`make blocks CORNER=tt`) |
| python/halsh | measurement code: coherent FFT and SFDR, worst-case picks, trim procedure, kT/C, loop gain, raw-file reader |
| tests | pytest tests of the measurement code; tests/cases holds the generator of their raw-file inputs and tests/faults the planted faults |
| signoff | the locked limits, the configuration and the pending list |
| tools | datasheet.py, which writes the results tables of this page |
