# halsh_caps

Each side samples on eight cap_cmim units of 14.5 x 14.5 um, 2.54 pF with the perimeter term, top plate (PLUS) on the summing node. The sixteen units form a 4 x 4 common-centroid array with rows ABBA, BAAB, ABBA, BAAB (A is the P side), and a ring of 20 dummy units surrounds it with both plates on VSS. The 2 pF differential output capacitor is two 1 pF units of 25.8 x 25.8 um between OUTP and OUTN in opposite plate orientation, so each output sees the same plate.

## Ports

| Port | Meaning |
|---|---|
| SIGP, SIGN | bottom plates (MINUS), signal side |
| SUMP, SUMN | top plates (PLUS), summing nodes to the OTA inputs |
| OUTP, OUTN | output capacitor terminals |
| VSS | dummy units, TopMetal1 shield and substrate tie |

The schematic model of cap_cmim has no plate parasitics, and the schematic carries no wire loads. Simulate the extracted netlist whenever the plate and routing capacitance matters.

## Capacitance per corner

The testbench benches/blocks/caps_ac.sp runs .ac at 1 MHz with SIG at VCM and SUM at VCMI and every other port at AC ground. Besides the capacitance of each node, it prints the total capacitance at each summing node (Cs plus everything else on it) and the P against N difference of that total and of Cs alone, as a percentage of their mean.

The figures below are from the extracted netlist, read from the run logs of `signoff run signoff/halsh_caps.toml`. Only cap_cmim follows the corner's capacitor scaling. The extracted wiring capacitance is the same at every corner.

| Figure (pF) | tt | slow_cold (wcs) | slow_hot (wcs) | fast_hot (bcs) |
|---|---|---|---|---|
| Cs (SIG to SUM), each side | 2.551 | 2.803 | 2.804 | 2.299 |
| SIG to VSS, each side | 0.0718 | 0.0718 | 0.0718 | 0.0718 |
| SUM to VSS, each side | 0.0694 | 0.0694 | 0.0694 | 0.0694 |
| Total at SUM, each side | 2.629 | 2.881 | 2.882 | 2.377 |
| OUTP to OUTN | 2.011 | 2.210 | 2.211 | 1.812 |

| Row | Limit | Result at every corner |
|---|---|---|
| sum_mismatch_pct | at most 0.5 % | 0 % |
| cs_mismatch_pct | at most 0.1 % | 0 % |

On the schematic (`signoff sim benches/blocks/blocks.toml caps_ac --corner tt`) Cs is 2.5416 pF and OUTP to OUTN is 2.005 pF at tt. The extracted Cs is 9 fF higher, which is the wiring coupling between the top-plate and bottom-plate metal of the same side.

## Layout

layout/halsh_caps.tcl draws the cell in Magic from the kit's cap_cmim generator. `make layout LAYOUT_CELLS=halsh_caps` writes build/layout/halsh_caps.mag and .gds. The cell is 150.5 x 126.6 um (19 053 um2), of which the array with its dummy ring takes 122.6 x 126.6 um.

### Placement

The 36 units sit on a 20 um grid, and each instance carries its schematic name (XA11 to XB44, XD01 to XD20, XCO1, XCO2). The horizontal channel between rows 2 and 3 is 4 um wider because it carries two tracks. A TopMetal1 mesh on VSS runs in every channel and as a ring outside the dummies, 1.65 um from every top plate, so each unit sees the same neighbourhood. Each dummy ties its top plate to the ring through TopVia2 and its bottom plate through a Metal5 tab and TopVia1. The two output capacitor halves sit to the right of the ring, one above the other. The lower one is turned round, and each output joins the top plate of one half to the bottom plate of the other through a short TopMetal2 jog between them. A ptap under the bottom of the ring ties VSS to the substrate through a via stack.

### Routing

The summing nodes run in TopMetal2 over the TopMetal1 mesh, so their routing sees VSS below and not the signal routing. SUMP collects on a vertical track in the left channel and SUMN on one in the right channel. Three horizontal tracks per side run along the channels, and each unit drops onto the nearest track of its own side through one TopVia2 at the edge of its top plate. The four edge units beside a collector join it directly. The signal nodes run in Metal4 under the plates (SIGP 3 um above each row's centre line, SIGN 3 um below) with a Via4 array under every unit, and collect on Metal3 tracks beneath the summing-node collectors.

Every shape of the array is point-symmetric about its centre with P and N exchanged. The pattern ABBA, BAAB maps onto itself under a half turn with A and B swapped, so the tracks, drops and collectors of one side are the half-turned copy of the other's. The two sides therefore extract to the same capacitance, which is why both mismatch rows read exactly 0 %. The rows do respond to a real difference. With 10 fF added between SUMP and VSS and 1 fF between SIGP and SUMP in a copy of the tt deck and its extracted netlist, run by hand with ngspice, the testbench reads 0.42 % and 0.039 %.

| Port | Layer | Place |
|---|---|---|
| SIGP, SIGN | Metal3 | bottom edge, left and right collector |
| SUMP, SUMN | TopMetal2 | top edge, left and right collector |
| OUTP, OUTN | TopMetal2 | jogs between the output capacitor halves |
| VSS | TopMetal1 | top left corner of the ring |

### Extracted parasitics

From build/extracted/halsh_caps.spice, written by `signoff extract signoff/halsh_caps.toml halsh_caps`:

| Between | fF |
|---|---|
| SIGP and SUMP, SIGN and SUMN (part of Cs) | 9.10 |
| SIGP and VSS, SIGN and VSS | 71.8 |
| SUMP and VSS, SUMN and VSS | 69.4 |
| SUMP and SUMN | 8.16 |
| SIGP and SIGN | 57.4 |
| SIGP and SUMN, SIGN and SUMP | 0.68 |
| OUTP and VSS, OUTN and VSS | 13.3 |
| OUTP and OUTN, wiring only | 5.8 |

The bottom plates lie in Metal5, far above the substrate, so SIG to VSS is 72 fF (2.8 % of Cs) rather than the 180 fF once estimated. SUM to VSS is 69 fF against the 100 fF estimate. Note that the OTA's input capacitance and the switch routing come on top of these figures at the level above.

### Sign-off

`signoff run signoff/halsh_caps.toml` passes drc (no violation in the kit's KLayout main and maximal decks), lvs (38 devices and 7 ports match, port order as configured), pex (400 fF of wiring) and both rows at tt, slow_cold, slow_hot and fast_hot. Density and antenna rules are not run, and cap_cmim mismatch is not simulated. The kit's LU.b rule does not apply because the cell has no MOS device. No layout fault is planted in this cell.

### Problems met while drawing

- A second call of the cap_cmim generator at the same box refused to place the cell on a copy of itself. Each size is now generated once and every unit is placed by its centre with getcell.
- The array is 4 um taller than it is wide, so the dummy ties at a fixed 10 um from each unit first missed the left and right ring strips. The ring strips are now placed at 60 um in x and 62 um in y.

DRC and LVS passed on the first build.
