# halsh_top

halsh_top is the drawn macro: the six blocks, the routes between them, a VSS ring in TopMetal1 around a VDD ring in Metal5, and the ports at its edges. It is drawn by layout/halsh_top.tcl, which places the blocks that `make layout` has already drawn, reads each block's port positions from its .mag, and paints the routes by coordinates. `make layout` writes build/layout/halsh_top.mag, .gds and .lef (Magic's `lef write -hide`), and tools/resistor_layers.py adds the resistor layers of halsh_bias to the GDS, which is what signoff/halsh_top.toml checks.

## Floorplan

The switches, the capacitor array and the OTA stand in one row, each bottom on the routing channel. Below the channel, the bias spans most of a second line, the clock generator stands over the bias's left end under the switches, which take its phases, and the trim DAC stands beside the bias under the OTA, which takes its folding currents. The order from left to right is therefore the same as in the plan's floorplan, folded into two lines because the bias is 215 um wide. The clock generator covers the bias's supply ports at its left end, and the bias is supplied through those at its right end.

The switches hold the four channels' bootstrapped switches stacked over each other, so they stand taller than the array and the OTA and set the macro's height. Above their boost capacitors they carry neither Metal5 nor TopMetal1, so the upper rings and the TopMetal1 plane cover their top.

The switches and the OTA are placed mirrored left to right. The summing-node routes then never cross: on the lower side SUMP runs inside SUMN from the switches to the array, and on the upper side SUMN runs inside SUMP from the array to the OTA.

## Routes

| Net group | Layers | Route |
|---|---|---|
| Channel nets (phases, biases, SIG, OUT, the eight inputs, references, select, channel code, folding nodes, VBT) | Metal3 tracks, Metal4 drops | one track each in the channel between the row and the line, 0.6 um pitch; every block port is a Metal4 trunk or a stub at a block edge |
| SUMP, SUMN, switches to array | TopMetal2 over a TopMetal1 VSS plane | from the switches' lower edge to the array's lower SUM ports; the plane covers the channel under the routes |
| SUMP, SUMN, array to OTA | TopMetal2 over the TopMetal1 VSS plane that closes the ring | from the array's upper SUM ports over the OTA to its inputs |
| VDD, VSS | Metal3 power tracks to both rings, Metal1 and Metal2 straps | the clock generator's rails to the left rings, the trim DAC's bus to the right ring and its tap strip to the lower ring, the array's shield mesh to the upper plane, which stops 1.2 um above SUMP's track, and a TopMetal1 edge that closes the VSS ring at the top |

No phase route runs beside or across a summing node. The phase tracks lie in the channel under the TopMetal1 plane, and the summing-node trunks of the switches leave through the mirrored hold rows.

## Ports

| Edge | Ports, in the schematic's order |
|---|---|
| Left | VDD (Metal5 ring), VSS (TopMetal1 ring), IN0P, IN0N, IN1P, IN1N, IN2P, IN2N, IN3P, IN3N, REFP, REFN, CLK (Metal3) |
| Lower | SEL1, SEL0, CH1, CH0 (Metal4), TRIM4 to TRIM0 (Metal2) |
| Right | OUTP, OUTN, VCM (Metal3) |

Each port label carries its port class and use (`port class` and `port use` in layout/halsh_top.tcl), which Magic writes into the LEF as the pin's DIRECTION and USE.

| Pins | DIRECTION | USE |
|---|---|---|
| VDD, VSS | INOUT | POWER, GROUND |
| IN0P to IN3N, REFP, REFN | INPUT | ANALOG |
| CLK | INPUT | CLOCK |
| SEL1, SEL0, CH1, CH0, TRIM4 to TRIM0 | INPUT | SIGNAL |
| OUTP, OUTN, VCM | OUTPUT | ANALOG |

PH1, PH1A and PH2 are labelled on their channel tracks in the top cell, so a bench can probe them on the macro's extraction.

## Results

The figures come from `signoff run signoff/halsh_top.toml` in the whole CI run that the README names.

| Figure | Value |
|---|---|
| Outline | 320.4 x 239.7 um |
| Area, halsh_top.area_um2 | 76,800 um2, within the 80,000 um2 budget with four channels |
| DRC, kit deck | no violation |
| LVS | every block and route matches the schematic |
| LEF | CLASS BLOCK, every pin on its own net's metal, the rest under OBS |
| sum_coupling_af (limit 50 aF) | 13.6 aF, from PH1 |

sum_coupling_af is the largest difference between any phase net's extracted coupling to SUMP and to SUMN, read by benches/blocks/sum_coupling.py from the extracted netlist. With four channels the largest is PH1's, 13.6 aF, and PH1A's and PH1AB's are 4.5 and 4.4 aF (with one channel PH1A's was the largest, 16.4 aF). Where PH1's difference arises was not traced.

With one channel the macro was 313.1 x 207.4 um (64,943 um2). Four channels made the switches 7 um wider and 72 um taller, and the channel gained eight tracks, so the macro grew by 7 um in width and 32 um in height. The rings are 4.5 um wide, and the channel holds 33 tracks at 0.6 um pitch and two power tracks.

signoff/halsh.toml names this macro alone, with its extraction in build/merged/halsh_top.spice (`make extracted`, the parallel fingers merged), so every transistor row of the whole circuit is judged on the drawn blocks and the routes between them. The stability and noise benches break the OTA's loops in that flat netlist (python/halsh/holdpoint.py): the MOS devices on OUTP and OUTN whose gates are no phase are the OTA's output devices, and the cascodes on the boost outputs are found by their gate nets.

## Problems met

The first floorplan put the clock generator beside the bias and drew rings 7.5 um wide. The macro came to 74,675 um2, 15 % over the budget. The clock generator now stands over the bias's left end, the rings are narrower, the channel's margins and power tracks are smaller, and the summing-node routes over the OTA sit on the ring's TopMetal1 plane. With the clock generator moved, its phase drops first fell among the switches' drops and shorted on Metal4. The drops now start right of the switches' last trunk, which the script's clash check confirms.

The first route took the summing-node trunks of the switches up through the select decode. The decode's nets lie on one side only, so PH1 coupled 365 aF to SUMP and nothing to SUMN. Sent downwards beside the output trunks instead, they coupled 1.65 fF to their own outputs, which the whole run showed as a gain error of 0.12 % against 0.02 % and as a model disagreement of 0.55 mV (the limit is 0.4 mV). The trunks now stand in the middle of the switches' centre group, between VDD, VSS and VCMI, and leave downwards (see the switches' notes).

A TopMetal1 plane just under the lower summing-node routes still left 63 aF between SUMN and PH1 and PH1B, from the edge of the TopMetal2 route to the phase tracks 7 um below and beside it. The plane now covers the whole channel under the routes.

The estimated route loads in halsh_core, six kit parasitic capacitors, failed LVS as ideal elements. They are removed, since the macro's extraction holds the real routes.

With SUMP on a track 2 um under the array, TopMetal2 came within 1.35 um of the dummy units' ties (TM2.b, 2.0 um). The lower tracks now run 3.5 and 7.5 um under the array.

The clock generator's phase stubs, 0.3 um wide at its 0.5 um port pitch, broke M3.b, and a CLK wire that stopped at the label did not reach the port's metal. The stubs are 0.2 um wide, and the CLK wire runs 0.5 um into the cell.

With four channels, the switches' trunks for CH1 and CH0 came down over the bias's VBP port, and the script's clash check stopped the layout, because the channel tracks of CH1 and CH0 stood below VBP's. They now stand above the bias's tracks, beside the inputs, while their pins still come up from the lower edge at the left end, where only the clock generator lies. The taller switches then raised the top edge, and the upper TopMetal1 plane, which ran to the top, grew past 30 um and needed slits (Slt.c). The plane now stops 1.2 um above SUMP's track, and a 2 um TopMetal1 edge closes the VSS ring at the top.

The OTA's and the switches' ports were labelled on tracks inside the cells. Each port now has a Metal4 trunk or spine to the cell's lower edge (the OTA's inputs to its upper edge), so the macro reaches every port at an edge.
