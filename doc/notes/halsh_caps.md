# halsh_caps

Each side samples on eight cap_cmim units of 14.5 x 14.5 um, 2.54 pF with the perimeter term, top plate (PLUS) on the summing node. The sixteen units form a 4 x 4 common-centroid array with rows ABBA, BAAB, ABBA, BAAB, and a ring of 20 dummy units surrounds it with both plates on VSS. The 1 pF differential output capacitor is two 18.25 x 18.25 um units between OUTP and OUTN in opposite plate orientation, so each output sees the same plate.

## Ports

| Port | Meaning |
|---|---|
| SIGP, SIGN | bottom plates (MINUS), signal side |
| SUMP, SUMN | top plates (PLUS), summing nodes to the OTA inputs |
| OUTP, OUTN | output capacitor terminals |
| VSS | dummies and estimated wire loads |

## Wire loads

The schematic model of cap_cmim has no plate parasitics, so estimated loads are added with cparasitic. SIG carries 180 fF to VSS (7 % of Cs). That is in the upper half of the usual 5 to 10 % because the Metal5 bottom plates lie over a grounded shield and the SIG route reaches five switches. SUM carries 100 fF of routing only, since the OTA's gate capacitance is in its own netlist. Replace both with extracted values once the array is drawn.

## Capacitance per corner

The testbench benches/blocks/caps_ac.sp runs .ac at 1 MHz with SIG at VCM and SUM at VCMI. cparasitic follows the corner's capacitor scaling, like cap_cmim.

| Figure (pF) | tt | slow_cold (wcs) | fast_hot (bcs) |
|---|---|---|---|
| Cs, each side | 2.542 | 2.793 | 2.290 |
| SIG to VSS, each side | 0.180 | 0.198 | 0.162 |
| SUM to VSS, each side | 0.100 | 0.110 | 0.090 |
| OUTP to OUTN | 1.005 | 1.105 | 0.905 |

The P and N sides agree exactly in the schematic. Mismatch between them is only seen with the mismatch models or after extraction.
