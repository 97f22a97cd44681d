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

## Layout

The cell is drawn by layout/halsh_trimdac.tcl from the kit's generators and is built with `make layout LAYOUT_CELLS=halsh_trimdac`. The 31 units and two dummies fill a core of 3 columns by 11 rows on an 11.0 x 2.4 um pitch. The LSB unit sits in the centre, and every other group is placed in pairs that are point-symmetric about it, so a linear gradient moves no group's weight. A row of dummy units runs above and below the core, and every row ends in a short dummy (1/1) at both sides, which gives the edge units the same near surroundings as the others at a third of the width. Every unit has its own diffusion with its drain on the left.

Each drain is jogged on Metal1 to its group's bus, a vertical Metal2 line over the gates of its column, and each gate drops onto the column's VBT bus. The buses land on Metal3 tracks under the array. An n-tap strip under every row ties the well, and a Metal2 VDD bus at each side joins the strips. Dummies are tied wholly to VDD, so LVS drops them. Under the tracks stand the five steering slices, each a two-finger PMOS (FOLDP, group node, FOLDN, with gates TRIMB and TRIM) and the inverter for TRIMB. A slice is placed where the stubs of its switch miss the column buses. A p-tap strip along the bottom edge carries VSS and keeps the inverters' NMOS within LU.b. Metal4 and above are left free.

| Port | Edge | Layer |
|---|---|---|
| FOLDP, FOLDN | left | Metal3 |
| VBT | right | Metal3 |
| TRIM4 to TRIM0 | bottom, left to right | Metal2 |
| VDD | buses at both sides, labelled at the top of the right one | Metal2 |
| VSS | p-tap strip at the bottom | Metal1 |

When you build the cell, the script prints each group's centroid and second moments about the centre unit. It then prints the carry error at the MSB under four quadratic gradients (x², y², xy and the bowl x² + y²). Each gradient is scaled so that it moves the corner unit of the core (11.0 um and 12.0 um from the centre) by 10 % against the centre unit, far more than an array of this size sees. A group's error e_k is the mean shift of its units less the mean shift of all 31 units, because a shift common to all units only scales the step. The carry error is abs(16·e4 − Σ 2^k·e_k) in units, and `make layout` fails if any of the four reaches 0.4 unit.

| Group | Centroid (pitches) | x² (um²) | y² (um²) | xy (um²) |
|---|---|---|---|---|
| 1 unit (bit 0) | 0, 0 | 0.0 | 0.0 | 0.0 |
| 2 units (bit 1) | 0, 0 | 121.0 | 23.0 | −52.8 |
| 4 units (bit 2) | 0, 0 | 60.5 | 74.9 | +13.2 |
| 8 units (bit 3) | 0, 0 | 90.8 | 60.5 | −6.6 |
| 16 units (bit 4) | 0, 0 | 75.6 | 60.5 | −3.3 |

| Gradient, 10 % at the corner unit | x² | y² | xy | bowl |
|---|---|---|---|---|
| Carry error at the MSB (unit) | 0.065 | 0.056 | 0.044 | 0.001 |

The cell's own configuration, signoff/halsh_trimdac.toml, holds one row on the block alone. Its trimdac_steps testbench contains the block and ideal sources only. It holds FOLDP and FOLDN at 0.15 V, bisects VBT for a 90 nA unit at code 0 (the total is 31 units at every code, so VBT then holds for all codes), and sweeps the code from 0 to 31. The step error is the largest deviation of a step between adjacent codes from the mean step. Its limit is 10 %. At the largest mean step of the sign-off corners, about 0.52 mV at slow_hot, a step 10 % long is 0.57 mV, which leaves 0.23 mV of the specification's 0.8 mV for mismatch and gradients. Mismatch is not simulated in this configuration. The whole-circuit trim_step row covers it.

The figures below come from `signoff run signoff/halsh_trimdac.toml --out build/signoff/trimdac`, which ended SIGNOFF PASS.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| step_error, largest step error (%) | 1.06 | 1.44 | 1.35 | 0.89 |
| Largest group weight error (%) | 0.10 | 0.13 | 0.14 | 0.10 |
| VBT for a 90 nA unit (V) | 0.734 | 0.550 | 0.588 | 0.934 |

| Figure | Value |
|---|---|
| Size | 38.57 x 42.20 um, from (−19.285, −25.95) to (19.285, 16.25) about the centre unit |
| Area, halsh_trimdac.area_um2 | 1627.7 um² |
| DRC, kit deck | no violation |
| LVS | match |
| Wiring, halsh_trimdac.wiring_fF | 226 fF |

The largest step error is at the MSB (code 15 to 16) at every corner. Each group node sits one switch Vsg above its FOLD node, and that Vsg grows with the group's current, so each group's units work at a slightly different drain voltage. The group errors stay below 0.14 %, but they add up at the carry.

The following failures were met while drawing.

- The n-tap strips, 1.1 um below each row, came 0.005 um from the pSD that Magic grows around the units. Magic's GDS output reported 65 problems and the kit's deck 65 violations of pSD.d1 (0.03 um). The strips were moved to 1.15 um.
- The drain contact of each inverter NMOS, joined on Metal2 only, had 0.063 um² of Metal1 against the 0.09 um² of M1.d. Its Metal1 is lengthened downwards.
- The first testbench held the unit current with a behavioural servo on VBT that read the FOLD currents. ngspice needed gmin stepping at every code, and at fast_hot it fell back to a transient operating point and returned a wrong last code (a step error of 3000 %). VBT is now bisected with operating points before the sweep and held by a plain source.
- trimdac_dc could not serve as the cell's testbench, because it instantiates halsh_bias and a copy of the OTA pair beside the block. It stays as the block testbench of the schematic.

## Design failures and fixes

- The first unit current was mirrored through a plain NMOS mirror and drifted with the corners (step from −6 % to +9 %). The mirror in halsh_bias is now cascoded.

## Open problems

- The step moves by up to ±7.8 % at the process and temperature combinations that the sign-off corners do not cover (see halsh_bias), and by more where the passives' corner opposes the transistors'. At the crossings (`make crossings`, doc/crossings.md) it spans 0.429 mV (ff with wcs passives, −20 °C) to 0.576 mV (ss with bcs passives, 85 °C), −14 % to +15 % from the nominal 0.5 mV. The trim_step row (at most 0.8 mV) holds there, but the production trim, which assumes 0.5 mV, then leaves 15 % of the corrected offset on top of the s/2 quantisation. With the untrimmed offsets of the whole run (at most 1.9 mV) that adds under 0.3 mV.
- The extracted netlist keeps the 34 dummies, each with every terminal on VDD. They draw no current, but every whole-circuit testbench that simulates the extracted cell pays for them as PSP instances.
