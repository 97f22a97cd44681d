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

RESULTS_PLACEHOLDER
