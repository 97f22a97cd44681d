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

## Layout

The cell is drawn by layout/halsh_clkgen.tcl, and you rebuild it with `make layout LAYOUT_CELLS=halsh_clkgen`. It is one row of gates, low and long, made to stand at the left end of the macro's row of cells with its phase outputs facing the switches. Every gate is a column of one NMOS under one PMOS of the same length and finger count, drawn by the kit's generators, and each NAND takes two columns. The hold chain runs leftward from the NAND pair, so XBP2 sits at the left end, and the track chain runs rightward to XBP1 at the right end. No delay node therefore crosses the other chain. PH1A and PH1 come from their own drivers, XIA2 and XBP1. The buffers are split into fingers so that no PMOS finger is wider than 2 um: XBP2 and XBP2B have five, XBP1 and XBP1B three, and XIB3 and XIB4 two.

The NMOS have their gate contacts on top and the PMOS at the bottom, so both rows face one channel. A Metal1 bar joins the gate pads of a column to a via in the gap on its left, 0.5 um from the nearest contact. From that via a Metal2 strap crosses the channel, as the drain straps do, and each net has one Metal3 track in the channel with a via on every strap it meets. Nets share a track where their spans are at least 0.6 um apart, which gives seven tracks on a 0.5 um pitch. Every phase keeps its own track as far as the right edge, so PH2 and PH2B run the whole length of the row. Sources go straight to the rails on Metal1, and the stack node of each NAND is joined on Metal2 inside the NMOS row. The VSS rail lies over a substrate tie and the VDD rail over an n-tap, both the length of the cell, so every N+ area is within 2 um of a tie. Nothing above Metal3 is used.

| Port | Layer | Place (um from the lower left corner) |
|---|---|---|
| VDD | Metal1 rail, 0.6 um | top edge, centred at y = 9.14 |
| VSS | Metal1 rail, 0.6 um | bottom edge, centred at y = 0.3 |
| CLK | Metal3, 0.2 um | left edge, y = 2.72 |
| PH1 | Metal3, 0.2 um | right edge, y = 2.72 |
| PH1B | Metal3, 0.2 um | right edge, y = 5.22 |
| PH1A | Metal3, 0.2 um | right edge, y = 4.22 |
| PH1AB | Metal3, 0.2 um | right edge, y = 3.22 |
| PH2 | Metal3, 0.2 um | right edge, y = 3.72 |
| PH2B | Metal3, 0.2 um | right edge, y = 4.72 |

The track heights follow from the packing, so they move if the list of gates changes. The figures below come from `signoff run signoff/halsh_clkgen.toml --out build/signoff/clkgen`, which passes drc, lvs, pex and both rows at every corner.

| Figure | Value |
|---|---|
| Outline | 46.79 x 9.64 um, from (0, 0) |
| Area, halsh_clkgen.area_um2 | 451 um2 |
| Wiring, halsh_clkgen.wiring_fF | 112 fF |
| DRC, kit deck | no violation |
| LVS | 46 devices (74 fingers) and 9 ports match |

### Extracted timing

The testbench benches/blocks/clkgen_edges.sp loads each phase with an ideal capacitor: 150 fF on PH1, 140 fF on PH1B, 35 fF on PH1A, 30 fF on PH1AB, 180 fF on PH2 and 190 fF on PH2B. Each is the larger charge that the switches and capacitor array draw on the two edges of that phase at tt, divided by VDD, plus the CMFB switches and wiring of the timing testbench. On the schematic it gives a lead of 1.13 ns and a gap of 0.94 ns at tt (`signoff sim signoff/halsh_clkgen.toml clkgen_edges --schematic`), close to the timing testbench with the real switches. The limits of both rows are the phase targets in the halsh architecture, section Phases. The values below are from the extracted netlist in the same run.

| Figure (ns) | Row and limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| PH1A falls before PH1 | ph1a_lead, 0.5 to 3 | 1.35 | 1.58 | 2.03 | 1.27 |
| PH2 rises after PH1 falls | nonoverlap, 0.5 to 3 | 1.18 | 1.49 | 1.75 | 0.97 |
| PH1 falls after CLK falls | | 2.14 | 2.75 | 3.27 | 1.84 |
| PH1 rises after PH2 falls | | 2.04 | 2.54 | 3.09 | 1.86 |
| PH1A rises after PH2 falls | | 0.91 | 1.24 | 1.39 | 0.77 |

The drawn generator is slower than its schematic. The lead grows by 0.2 to 0.4 ns and PH1 falls 0.3 to 0.6 ns later after CLK, because the wiring adds 3 to 6 fF to each delay node and 13 to 19 fF to the feedback phases PH1B and PH2B (extracted netlist of the same run). PH1 still falls within the 1 to 4 ns of the Phases table at slow_hot. The timing testbench with halsh_switches and halsh_caps is not run on the extracted netlist by this configuration, because a block's configuration holds its own block only.

### Failures met while drawing

- Tcl's `expr` divided the 3 um PMOS width of XIB3 and XIB4 by their two fingers as integers, and LVS reported W=2 against the schematic's 3. Widths are now divided as real numbers.
- Magic gave the generated 1/0.13 PMOS and the five-finger 2/0.13 PMOS the same cell name, and the second device replaced the first, so the five-finger PMOS stood at XIA1 and XIAB too. LVS reported VDD shorted to PH1A, PH1AB, PH2 and PH2B. The script now renames each generated cell as soon as it is made.
- The generator's Metal2 on the source contacts of the 0.5 and 0.75 um NMOS is smaller than the 0.144 um2 of M2.d (10 places). Every source strap now carries 0.8 um of Metal2.
- With the two chains interleaved so that every driver stood at the right end, the delay nodes' tracks crossed the other chain and the extracted lead was 1.40 to 2.23 ns. The hold chain now runs leftward, which brought the lead to 1.27 to 2.03 ns and the cell from eight tracks to seven.

## Problems met

With PH1A tapped after the second delay stage, PH1A led PH1 by only 0.64 ns at tt, and the fast corner would have come close to the 0.5 ns minimum. The tap was moved to the first stage, and two small inverters now restore its polarity, which gives an advance of 1.05 to 1.30 ns.
