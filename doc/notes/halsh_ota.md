# halsh_ota

## Design

The OTA is a folded cascode with a PMOS input pair, NMOS folding sinks and PMOS cascode loads. The NMOS cascodes are gain boosted, because the l = 2 um sinks and l = 0.5 um cascodes of this kit reach only about 1 MOhm on the NMOS side, which would hold the DC gain near 350. Each side has a small PMOS-input boost amplifier that keeps its folding node at REF. REF is the drain of one VBN unit sink under one VBNC unit cascode, so it sits where the bias block places a sink under a low-voltage cascode (0.17 to 0.19 V). A 96 fF MIM capacitor on each boost output holds the cascode gate at high frequency and sets the boost unity gain near 80 MHz.

The common-mode feedback is switched-capacitor and steers 30 uA of each 42.5 uA sink. Two pairs of 300 fF capacitors take turns. Pair A sits between the outputs and CMFB during PH1 and is refreshed between VCM and VBN during PH2. Pair B does the opposite. Because the sensing pair always starts from the VCM to VBN charge, the output common mode settles within the first hold after the bias is up, whatever charge the capacitors held before. In steady state CMFB sits at VBN plus the output common-mode error.

The sinks are 85 um wide (42.5 uA nominal) rather than 80 um, because the sinks run at 0.17 to 0.19 V drain while the VBN diode runs at its gate voltage. At slow_cold this costs about 11 % of the sink current, and the extra unit centres the error that the CMFB must absorb across corners.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | gates of the input pair, common mode VCMI |
| OUTP, OUTN | output | OUTP - OUTN = A (INP - INN), common mode VCM |
| FOLDP, FOLDN | input | folding nodes under OUTP and OUTN. Current into FOLDP raises OUTP - OUTN |
| VBP | bias | gate of the PMOS units (10u/1u, 2.5 uA each) |
| VBPC | bias | gate of the PMOS cascodes (10u/0.5u units, 2.5 uA each) |
| VBNC | bias | gate of the REF cascode only (one 5u/0.5u unit) |
| VBN | bias | gate of the NMOS units (5u/2u, 2.5 uA each), and the refresh level of the CMFB capacitors |
| VCM | reference | output common-mode target, refresh level of the CMFB capacitors |
| PH1, PH1B, PH2, PH2B | clock | full-swing phases. PH1 high means pair A senses, PH2 high means pair B senses |

## Devices

| Group | Size | Current |
|---|---|---|
| Tail | PMOS 160u/1u, 16 fingers | 40 uA |
| Input pair | PMOS 80u/0.5u, 8 fingers, WL 40 um2 | 20 uA each |
| Sink, fixed part | NMOS 25u/2u, 5 fingers, gate VBN | 12.5 uA each |
| Sink, steered part | NMOS 60u/2u, 12 fingers, gate CMFB | 30 uA each |
| NMOS cascode | 40u/0.5u, 8 fingers, gate from the boost amplifier | 20 uA |
| PMOS load | 80u/1u, 8 fingers, WL 80 um2 | 20 uA |
| PMOS cascode | 80u/0.5u, 8 fingers, gate VBPC | 20 uA |
| Boost amplifier | PMOS tail 20u/1u, pair 20u/0.5u, NMOS mirror 5u/2u, PMOS load 10u/1u | 7.5 uA each |
| REF branch | PMOS 20u/1u, NMOS 5u/0.5u, NMOS 5u/2u | 2.5 uA |
| CMFB | 4 x cap_cmim 14 x 14 um (300 fF), TG switches NMOS 1u/0.5u with PMOS 2u/0.3u, NMOS 1u/0.5u on the CMFB side | |

Every mirror device uses fingers of the reference unit width (10 um PMOS, 5 um NMOS). The schematic carries no estimated wire loads, because the extracted layout supplies them.

The bias block sees about 400 um2 of l = 1 um PMOS gate on VBP, 80 um2 on VBPC, 110 um2 of l = 2 um NMOS gate on VBN (plus the CMFB refresh charge each half period), and one unit gate on VBNC.

## Results

The testbenches are in benches/blocks, and each feeds 1 uA into each folding node for the trim DAC at mid code. The hold network is 2.52 pF per side, 0.2 pF on each summing node, 1 kOhm hold switches and 2 pF per side.

ota_ac copies the bias block's output devices and feeds each from an ideal 2.5 uA: VBN and VBP from the reference units, VBNC from an NMOS diode 0.5u/0.7u and VBPC from a PMOS diode 0.7u/0.5u. Its output capacitor is 2 pF differential, and its figures below come from `signoff sim signoff/halsh_ota.toml ota_ac --corner CORNER --schematic`. The bias block itself is left out because the OTA's own configuration judges its rows on extracted netlists, and a row whose bench holds a block that is never drawn fails there. ota_fold, ota_start and ota_tran use the same stand-in and the same 2 pF differential output capacitor. Their figures below come from `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER` (the loop of `make blocks`) on the current schematic.

| Figure | Bench | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| gm1 (uS) | ota_ac | 448 | 501 | 396 |
| DC gain at VCM (dB) | ota_ac | 71.8 | 72.0 | 70.8 |
| DC gain at VCM +- 0.25 V a side (dB) | ota_ac | 69.7 | 68.8 | 69.2 |
| Hold loop phase margin (deg) | ota_ac | 86.4 | 86.8 | 86.3 |
| Hold loop crossover (MHz) | ota_ac | 8.8 | 9.8 | 7.8 |
| Common-mode loop phase margin (deg) | ota_ac | 85.6 | 78.5 | 88.1 |
| Common-mode loop crossover (MHz) | ota_ac | 8.8 | 10.5 | 6.9 |
| Input capacitance per side (fF) | ota_ac | 246 | 249 | 243 |
| Folding node pole (MHz) | ota_fold | 337 | 361 | 306 |
| Settling to 0.5 mV, 0 to +-0.5 V differential (ns) | ota_tran | 149 | 134 | 168 |
| Held output for +-0.5 V input (V) | ota_tran | 0.49978 | 0.49977 | 0.49976 |
| Output common-mode error at the end of hold (mV) | ota_start | 1.24 | 3.42 | 3.62 |
| Common mode within 10 mV, start from 0 V (us) | ota_start | 0.99 | 0.99 | 0.99 |
| Common mode within 10 mV, wrong charge forced for 100 ns (us) | ota_start | 3.99 | 3.99 | 3.99 |
| Supply current (uA) | ota_tran | 95.9 | 93.6 | 97.7 |

Settling in ota_tran takes 44 to 52 ns longer than in the earlier runs with a 1 pF differential load, because the load that the hold loop drives has doubled. The settle row of the whole circuit is judged on the real hold network, not on this testbench.

gm1 is the differential current into the folding nodes, held at AC ground at 1 kHz, over the differential input, so it reads the same on the extracted netlist, whose devices are renumbered. Phase margins come from Middlebrook double injection at the OTA inputs (hold loop) and from the output common-mode impedance with the CMFB node grounded at AC and not grounded (common-mode loop). The common-mode loop is measured in the hold configuration with pair B on the outputs. Moving 0.5 uA from FOLDN to FOLDP shifted the held output by +2.66 mV at tt, which gives beta times gm1 of 376 uS (beta about 0.84).

## Design failures met

A single 80 um finger carried 55 nA where 20 uA was expected, because the kit model is not valid for very wide single fingers. Every device now uses fingers of the reference unit width.

The first version with plain NMOS cascodes reached a DC gain of about 350. The NMOS side output resistance was about 1 MOhm (sink gm/gds near 30 at l = 2 um). Gain-boost amplifiers on the NMOS cascodes raised the gain above 69 dB at every corner.

With 80 um sinks and 25 uA steered, the output common mode sat 8.6 mV low at fast_hot. The sinks lose current to their low drain voltage by a different amount at each corner, and the CMFB absorbed up to 3 uA with too little gm. The sinks were widened to 85 um and the steered part to 60 um, which leaves at most 4.5 mV.

The folding node pole fell to 195 MHz at slow_cold once the trim DAC current was included, because the boost amplifier output left the cascode gate floating at high frequency. A 96 fF capacitor on each boost output moved the pole to 292 MHz or more.

The operating point of ota_ac did not converge at slow_cold with the 1e15 H ties. Nodesets on the outputs, summing nodes, folding nodes, boost outputs and CMFB fixed it.

## Layout

The cell is drawn by layout/halsh_ota.tcl, which `make layout LAYOUT_CELLS=halsh_ota` runs in Magic. Every transistor is drawn by the kit's generator as its schematic number of fingers, each of the schematic's finger width. Devices that are interleaved share one generated diffusion, in which every finger has its own gate contact on top. Each generated diffusion has its own guard ring, so every NMOS sits inside a substrate tie (LU.b) and every NWell has its tap. A Metal1 rail under each row joins the rings and is tied to VDD or VSS at both ends. Metal2 stubs take every source and drain down, and every gate up, to one Metal3 track per net in the channel between rows. Metal4 spines join the tracks of a net across channels, and the spines of each P and N pair are mirrored about the cell's axis. The capacitor plates come down through TopVia1 and Via4 to Metal2 stubs of their own.

The rows are placed from the top down, each symmetric about the axis:

| Row or group | Contents |
|---|---|
| PMOS, l = 1 um | one 40-finger diffusion under VBP: XBLP, XBTP, XLP and XLN as LP LN LN LP, four two-finger units of XTAIL, XREFT in the centre, then the mirror image |
| PMOS, l = 0.5 um | XBAP and XBRP interleaved at the left end, XCPP and XCPN as A B around the input pair and B A after it, the input pair, XBAN and XBRN at the right end |
| Input pair | XINP and XINN as ABBAABBA in units of two fingers on a shared tail, with one dummy at each end tied to TAIL on every terminal but the body |
| NMOS, l = 0.5 um | XCNP and XCNN mirrored, XREFC and XREFS in the centre |
| Sink row A | XSFP, XSFN and four fingers each of XSCP and XSCN, nine fingers a side with a drain at each edge and a dummy shorted to that drain |
| Sink row B | eight fingers each of XSCP and XSCN as ABBAABBA between dummies tied to VSS, the boost mirrors XBDP/XBMP and XBDN/XBMN at its ends |
| CMFB NMOS | the sixteen NMOS switches as eight two-finger devices, pair A outside and pair B inside, mirrored |
| CMFB PMOS | the eight PMOS switches as four two-finger devices, mirrored |
| Capacitors | XCAP, XCBP, XCBN and XCAN in the bottom row, XBCP and XBCN beside the CMFB NMOS row |

In row A the two sides have centroids 0.06 finger either side of the row's centre, and the fixed sinks (VBN, fingers 5 to 14 of 18) 0.1 finger either side. The cell is 63.8 um by 127.2 um, 8114 um2 (halsh_ota.area_um2 from `signoff run signoff/halsh_ota.toml`).

### Extracted results

`signoff run signoff/halsh_ota.toml` passes drc, lvs, pex and its three rows at every corner. The figures below come from `signoff sim signoff/halsh_ota.toml ota_ac --corner CORNER`, on the extracted netlist with capacitance only (724 fF of wiring in all, halsh_ota.wiring_fF).

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| DC gain, upper swing edge (dB), at least 60 | 69.7 | 68.8 | 61.7 | 69.3 |
| DC gain, lower swing edge (dB), at least 60 | 69.7 | 68.8 | 61.7 | 69.3 |
| Hold loop phase margin (deg), at least 55 | 86.2 | 86.6 | 86.5 | 86.0 |
| Hold loop crossover (MHz) | 8.8 | 9.8 | 7.5 | 7.8 |
| Common-mode loop phase margin (deg) | 85.7 | 78.7 | 82.2 | 88.3 |
| gm1 (uS) | 448 | 501 | 384 | 396 |
| Supply current (uA) | 95.8 | 93.5 | 95.7 | 97.6 |

The same deck with the bias block and the trim DAC at code 16 in place of the stand-ins, run on the extracted OTA under a temporary configuration that lists both blocks as schematics, gave 70.6, 70.7, 61.3 and 70.1 dB at the swing edges and 86.2, 86.8, 86.5 and 85.8 deg. Its supply current follows the bias core, from 66.6 uA at slow_cold to 127.9 uA at fast_hot.

The extracted wiring loads the two halves unequally by up to 12 %: FOLDP 78.5 fF and FOLDN 69.8 fF, OUTP 47.1 fF and OUTN 45.9 fF, INP 16.1 fF and INN 13.9 fF. The difference comes from the order of the tracks within each channel, where one net of a pair always lies above the other.

Mismatch was not simulated, and the other OTA testbenches (ota_fold, ota_start, ota_tran) were not run on the extracted netlist. Antenna and density rules were not checked.

### Design failures met while drawing

- For the macro every port needs to be reached at an edge. Each port now has a Metal4 spine to the cell's lower edge, and INP and INN to the upper edge, where the summing-node routes arrive. The ports with one track only got a spine of their own, at slots clear of the bottom capacitors' stacks that a spine to the lower edge passes.

- With gate contacts on top only, the generator put the guard ring 0.25 um from the gate on the other side, and the KLayout deck reported pSD.i and pSD.j at every finger. The ring is now moved out by 0.1 um (set_y_to_guard 0.32).
- The dummies of sink row A first had their gates on VSS, and LVS kept them as two extra NMOS on FOLDP and FOLDN. LVS drops a dummy only when every terminal is on one net, so their gates are now tied to the drain they are shorted to.
- At a track pitch of 0.6 um a VSS stub from sink row B ended 0.2 um from a PH1 stub of the switch row below (M2.b). Stubs now end at the track's edge, and the script reports any two stubs of different nets that come closer than 0.21 um, which fails `make layout`.
- Two port labels landed on a Via3 at the end of their track. Labels are now placed on the bare Metal3 at the track's left end.
- With the bias block's cascode diodes at NMOS 1u/0.7u and PMOS 1u/0.5u, the folding nodes sat at 0.09 to 0.14 V, and the gain at the swing edges was 59.7 dB at slow_hot. The present diodes (NMOS 0.5u/0.7u, PMOS 0.7u/0.5u) hold the folding nodes at 0.13 to 0.18 V and give 61.3 dB.
