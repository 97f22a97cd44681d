# halsh_clkgen

The clock generator turns CLK into the track phases PH1 and PH1A and the hold phase PH2, each with its inverse. CLK is buffered by two inverters and drives a cross-coupled NAND pair. The track chain has four long-channel delay inverters (NMOS 0.5/0.8, PMOS 1/0.8) followed by the PH1 and PH1B buffers. PH1A is tapped after the first delay stage, so it falls about 1 ns ahead of PH1 and is the sample instant. PH1B closes the NAND of the hold chain and PH2B closes the NAND of the track chain, which keeps the phases from overlapping.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | 1 MHz master clock, high is track |
| PH1, PH1B | output | track phase and inverse, about 0.3 pF each |
| PH1A, PH1AB | output | advanced track phase for the bottom-plate switches and their dummies |
| PH2, PH2B | output | hold phase and inverse, about 0.3 pF each |

## Timing

The testbench benches/blocks/clkgen_timing.sp loads the generator with halsh_switches, halsh_caps and 0.12 pF on each of PH1, PH1B, PH2 and PH2B for the OTA's CMFB switches and wiring. Edges are taken at VDD/2 unless noted. CLK comes through 50 ohm with 1 ns edges.

| Figure (ns) | Target | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| PH1 falls after CLK falls | 1 to 4 | 1.70 | 2.17 | 1.52 |
| PH1A falls before PH1 | 0.5 to 3 | 1.11 | 1.30 | 1.05 |
| PH2 rises after PH1 falls | 0.5 to 3 | 0.91 | 1.17 | 0.78 |
| PH2 at 10 % after PH1 at 10 % | > 0 | 0.77 | 0.96 | 0.68 |
| PH2 at 10 % after the input switch gate at 10 % | > 0 | 0.39 | 0.39 | 0.39 |
| PH1 rises after PH2 falls | > 0 | 1.63 | 1.99 | 1.48 |
| PH1A rises after PH2 falls | > 0 | 0.69 | 0.92 | 0.58 |
| PH1 fall time, 90 to 10 % | | 0.15 | 0.23 | 0.12 |

Track starts 1.5 to 2.3 ns after CLK rises. The generator with the switch gates it drives takes 1.3 to 1.9 uA from VDD on average.

## Problems met

With PH1A tapped after the second delay stage, PH1A led PH1 by only 0.64 ns at tt, and the fast corner would have come close to the 0.5 ns minimum. The tap was moved to the first stage, and two small inverters now restore its polarity, which gives an advance of 1.05 to 1.30 ns.
