# halsh_top

halsh_top is the drawn macro: the six blocks, the routes between them, a VSS ring in TopMetal1 around a VDD ring in Metal5, and the ports at its edges. It is drawn by layout/halsh_top.tcl, which places the blocks that `make layout` has already drawn, reads each block's port positions from its .mag, and paints the routes by coordinates. `make layout` writes build/layout/halsh_top.mag, .gds and .lef (Magic's `lef write -hide`), and tools/resistor_layers.py adds the resistor layers of halsh_bias to the GDS, which is what signoff/halsh_top.toml checks.

## Floorplan

The switches, the capacitor array and the OTA stand in one row, each bottom on the routing channel. Below the channel, the clock generator, the bias and the trim DAC stand in a second line with their tops aligned. The clock generator sits under the switches, which take its phases, and the trim DAC sits under the OTA, which takes its folding currents. The bias spans the middle of the line. The order from left to right is therefore the same as in the plan's floorplan, folded into two lines because the bias is 215 um wide.

The switches and the OTA are placed mirrored left to right. The summing-node routes then never cross: on the lower side SUMP runs inside SUMN from the switches to the array, and on the upper side SUMN runs inside SUMP from the array to the OTA.

## Routes

| Net group | Layers | Route |
|---|---|---|
| Channel nets (phases, biases, SIG, OUT, inputs, references, select, folding nodes, VBT) | Metal3 tracks, Metal4 drops | one track each in the channel between the row and the line, 0.6 um pitch; every block port is a Metal4 trunk or a stub at a block edge |
| SUMP, SUMN, switches to array | TopMetal2 over a TopMetal1 VSS plane | from the switches' lower edge to the array's lower SUM ports; the plane covers the channel under the routes |
| SUMP, SUMN, array to OTA | TopMetal2 over the TopMetal1 VSS plane that closes the ring | from the array's upper SUM ports over the OTA to its inputs |
| VDD, VSS | Metal3 power tracks to both rings, Metal1 and Metal2 straps | the clock generator's rails to the left rings, the trim DAC's bus to the right ring and its tap strip to the lower ring, the array's shield mesh to the upper plane |

No phase route runs beside or across a summing node. The phase tracks lie in the channel under the TopMetal1 plane, and the summing-node trunks of the switches leave through the mirrored hold rows.

## Ports

| Edge | Ports, in the schematic's order |
|---|---|
| Left | VDD (Metal5 ring), VSS (TopMetal1 ring), INP, INN, REFP, REFN, CLK (Metal3) |
| Lower | SEL1, SEL0 (Metal4), TRIM4 to TRIM0 (Metal2) |
| Right | OUTP, OUTN, VCM (Metal3) |

PH1, PH1A and PH2 are labelled on their channel tracks in the top cell, so a bench can probe them on the macro's extraction.

## Results

The figures come from `signoff run signoff/halsh_top.toml` in the whole CI run that the README names.

| Figure | Value |
|---|---|
| Outline | 328.2 x 227.4 um |
| Area, halsh_top.area_um2 | 74,675 um2, over the 65,000 um2 budget (see below) |
| DRC, kit deck | no violation |
| LVS | every block and route matches the schematic |
| LEF | CLASS BLOCK, every pin on its own net's metal, the rest under OBS |
| Wiring, halsh_top.wiring_fF | 4,278 fF |
| sum_coupling_af (limit 50 aF) | 23.9 aF, from PH1AB |

sum_coupling_af is the largest difference between any phase net's extracted coupling to SUMP and to SUMN, read by benches/blocks/sum_coupling.py from the extracted netlist. Nearly all of it lies inside the switches, where the bottom-plate switches' gate tracks for PH1A and PH1AB pass the summing-node tracks.

The area is 15 % over the budget. The row is set by the three cells drawn first, the line by the bias, which is wider than the row leaves room for beside the clock generator and the trim DAC, and the rings take 7.5 um on every side. Compacting the capacitor array, the switches and the bias is the way to win the area back, and the goal stands on the pending list until then.

The whole circuit is still signed off on the leaf cells in signoff/halsh.toml, with the OTA and the switches extracted and the other blocks as schematics, and without the routes of this macro. The stability and noise benches break the OTA's loops by rewriting its subcircuit, which a flat extraction of the macro no longer holds. This stands on the pending list.

## Problems met

The first route took the summing-node trunks of the switches up through the select decode. The decode's nets lie on one side only, so PH1 coupled 365 aF to SUMP and nothing to SUMN. The trunks now leave downwards through the mirrored hold rows, and the summing-node tracks in the bootstrap band span the same width on both sides, so that both cross the same trunks. This brought PH1 to 0.5 aF and the worst phase to 24 aF.

A TopMetal1 plane just under the lower summing-node routes still left 63 aF between SUMN and PH1 and PH1B, from the edge of the TopMetal2 route to the phase tracks 7 um below and beside it. The plane now covers the whole channel under the routes.

The estimated route loads in halsh_core, six kit parasitic capacitors, failed LVS as ideal elements. They are removed, since the macro's extraction holds the real routes.

With SUMP on a track 2 um under the array, TopMetal2 came within 1.35 um of the dummy units' ties (TM2.b, 2.0 um). The lower tracks now run 3.5 and 7.5 um under the array.

The clock generator's phase stubs, 0.3 um wide at its 0.5 um port pitch, broke M3.b, and a CLK wire that stopped at the label did not reach the port's metal. The stubs are 0.2 um wide, and the CLK wire runs 0.5 um into the cell.

The OTA's and the switches' ports were labelled on tracks inside the cells. Each port now has a Metal4 trunk or spine to the cell's lower edge (the OTA's inputs to its upper edge), so the macro reaches every port at an edge.
