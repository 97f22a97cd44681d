# halsh_trimdac

## Design

The DAC has 31 identical PMOS unit sources (1/10, gate VBT, source at VDD) in groups of 1, 2, 4, 8 and 16 repeated instances. A pair of 2/0.5 PMOS switches steers each group node to FOLDP or FOLDN. The switch on the FOLDP side is driven by the inverted bit from a transistor-level inverter inside the block, so a high bit steers its group into FOLDP. Code c puts c units into FOLDP and 31 − c into FOLDN. The switches stay saturated and act as cascodes, so the unit current does not depend on the FOLD voltage: from 0.1 V to 0.3 V it changes by less than 0.01 %.

The unit current is 1/13 of the VBT reference current in halsh_bias. It is set for the OTA's 80/0.5 input pair (gm1 = 434 uS at tt) to give s = 2·I_unit/(β·gm1) = 0.50 mV with β = 0.85. If gm1 changes, change the number of XMTR units in halsh_bias, because I_unit scales with 1/N.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VBT | in | unit gate bias from halsh_bias |
| TRIM4 to TRIM0 | in | code, TRIM4 the MSB, logic 0/VDD |
| FOLDP, FOLDN | out | current outputs into the OTA folding nodes, 0.1 to 0.3 V |

## Results

The trimdac_dc testbench holds FOLDP and FOLDN at 0.15 V. Its copy of the OTA tail and input pair (16 VBP units, PMOS 80/0.5 at VCMI) gives gm1 from a ±0.5 mV input step taken both ways, so the pair offset drops out. The step assumes β = 0.85.

| Quantity | tt | slow_cold | fast_hot |
|---|---|---|---|
| I(FOLDP) − I(FOLDN) at code 0 (nA) | −2876 | −2611 | −3204 |
| code 1, 2, 4 (nA) | −2691, −2505, −2134 | −2442, −2274, −1937 | −2997, −2790, −2376 |
| code 8, 16, 31 (nA) | −1392, 92, 2876 | −1263, 83, 2611 | −1550, 102, 3204 |
| Unit current (nA) | 92.8 | 84.2 | 103.3 |
| Core resistor replica (kohm) | 22.5 | 24.6 | 20.5 |
| I_unit · R (mV) | 2.086 | 2.068 | 2.115 |
| gm1 of the pair copy (uS) | 434 | 389 | 484 |
| I_unit / gm1 (mV) | 0.2140 | 0.2164 | 0.2135 |
| Step s (mV) | 0.504 | 0.509 | 0.502 |

With 10 mismatch samples at tt the step spans 0.491 to 0.521 mV (σ 1.9 %) and I_unit has σ 2.5 %. The DAC draws 31 units from VDD, 2.9 uA at tt.

## Design failures and fixes

- The first unit current was mirrored through a plain NMOS mirror and drifted with the corners (step from −6 % to +9 %). The mirror in halsh_bias is now cascoded.

## Open problems

- The step moves by up to ±7.8 % at the process and temperature combinations that the sign-off corners do not cover (see halsh_bias), and by more where the passives' corner opposes the transistors'. At the crossings (`make crossings`, doc/crossings.md) it spans 0.429 mV (ff with wcs passives, −20 °C) to 0.576 mV (ss with bcs passives, 85 °C), −14 % to +15 % from the nominal 0.5 mV. The trim_step row (at most 0.8 mV) holds there, but the production trim, which assumes 0.5 mV, then leaves 15 % of the corrected offset on top of the s/2 quantisation. With the untrimmed offsets of the whole run (at most 1.9 mV) that adds under 0.3 mV.
