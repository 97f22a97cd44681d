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

Every mirror device uses fingers of the reference unit width (10 um PMOS, 5 um NMOS). Wire loads are 30 fF on INP, INN, OUTP and OUTN, 20 fF on FOLDP and FOLDN, 10 fF on CMFB.

The bias block sees about 400 um2 of l = 1 um PMOS gate on VBP, 80 um2 on VBPC, 110 um2 of l = 2 um NMOS gate on VBN (plus the CMFB refresh charge each half period), and one unit gate on VBNC.

## Results

The testbenches are in benches/blocks. They use a stand-in bias: VBN and VBP from the diode-connected reference units at 2.5 uA, VBNC and VBPC from a diode-connected cascode unit at 2.5 uA standing on an ideal 0.16 V (below VDD for the PMOS), and 1 uA into each folding node for the trim DAC at mid code. The hold network is 2.52 pF per side, 0.2 pF on each summing node, 1 kOhm hold switches, 2 pF per side and 1 pF differential.

| Figure | Bench | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| gm1 (uS) | ota_ac | 447 | 501 | 396 |
| DC gain at VCM (dB) | ota_ac | 72.7 | 73.0 | 71.5 |
| DC gain at VCM +- 0.25 V a side (dB) | ota_ac | 70.6 | 69.2 | 69.9 |
| Hold loop phase margin (deg) | ota_ac | 85.2 | 85.8 | 85.1 |
| Hold loop crossover (MHz) | ota_ac | 12.1 | 13.6 | 10.8 |
| Common-mode loop phase margin (deg) | ota_ac | 85.5 | 78.4 | 88.0 |
| Common-mode loop crossover (MHz) | ota_ac | 8.8 | 10.4 | 6.9 |
| Input capacitance per side (fF) | ota_ac | 277 | 283 | 270 |
| Folding node pole (MHz) | ota_fold | 317 | 335 | 292 |
| Settling to 0.5 mV, 0 to +-0.5 V differential (ns) | ota_tran | 105 | 87 | 116 |
| Held output for +-0.5 V input (V) | ota_tran | 0.49984 | 0.49984 | 0.49982 |
| Output common-mode error at the end of hold (mV) | ota_start | 0.36 | 2.46 | 4.46 |
| Common mode within 10 mV, start from 0 V (us) | ota_start | 0.99 | 0.99 | 0.99 |
| Common mode within 10 mV, wrong charge forced for 100 ns (us) | ota_start | 3.99 | 3.99 | 3.99 |
| Supply current (uA) | ota_tran | 96.1 | 94.0 | 97.7 |

Phase margins come from Middlebrook double injection at the OTA inputs (hold loop) and from the output common-mode impedance with the CMFB node grounded at AC and not grounded (common-mode loop). The common-mode loop is measured in the hold configuration with pair B on the outputs. Moving 0.5 uA from FOLDN to FOLDP shifted the held output by +2.66 mV at tt, which gives beta times gm1 of 376 uS (beta about 0.84).

## Design failures met

A single 80 um finger carried 55 nA where 20 uA was expected, because the kit model is not valid for very wide single fingers. Every device now uses fingers of the reference unit width.

The first version with plain NMOS cascodes reached a DC gain of about 350. The NMOS side output resistance was about 1 MOhm (sink gm/gds near 30 at l = 2 um). Gain-boost amplifiers on the NMOS cascodes raised the gain above 69 dB at every corner.

With 80 um sinks and 25 uA steered, the output common mode sat 8.6 mV low at fast_hot. The sinks lose current to their low drain voltage by a different amount at each corner, and the CMFB absorbed up to 3 uA with too little gm. The sinks were widened to 85 um and the steered part to 60 um, which leaves at most 4.5 mV.

The folding node pole fell to 195 MHz at slow_cold once the trim DAC current was included, because the boost amplifier output left the cascode gate floating at high frequency. A 96 fF capacitor on each boost output moved the pole to 292 MHz or more.

The operating point of ota_ac did not converge at slow_cold with the 1e15 H ties. Nodesets on the outputs, summing nodes, folding nodes, boost outputs and CMFB fixed it.
