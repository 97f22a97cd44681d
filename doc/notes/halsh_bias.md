# halsh_bias

## Design

The bias is a PMOS constant-gm core. A 10/1 PMOS diode (XMP1) and four copies of it with a 22 kohm rppd resistor in their source (XMP2A to XMP2D, XRC) share one gate, and a long NMOS mirror (20/8, four fingers) closes the loop. The diode XMP1 is the VBP reference itself, so the OTA tail and loads copy the device whose gm the resistor fixes, and gm1·R of the OTA input pair stays within 2 % over process, temperature and supply. XMN1 is cascoded by XMN1C, whose gate comes from a replica stack (XMQP, XMQ2, XMQ1), so both core NMOS devices see the same drain voltage.

VBN, VBNC and VBPC are mirrored from VBP. The cascode gates come from narrow diodes sized so that the sink or source under a standard cascode unit sits above its saturation voltage by the margins in the table below.

VBT carries the trim DAC unit current. The sum of a copy of the core current (rising with temperature) and a gate-source voltage over a second rppd resistor (XMVA, XMVB, XRV, falling with temperature) is mirrored 5:1 by a cascoded NMOS mirror into 13 copies of the DAC unit (1/10 PMOS). With both terms referred to rppd, the unit current follows 1/R as gm1 does, and the weight of XRV sets the balance between the two terms.

VCM and VCMI come from four equal rhigh segments (44 kohm each, 7 uA at 1.2 V). Each tap is decoupled to VSS by eight cap_cmim units of 25.45 x 16.3 um, about 5 pF in all. The top plate is on the tap and the Metal5 bottom plate on VSS, because the bottom plate carries the larger parasitic to the substrate. A MIM capacitor draws no current, so the taps hold the resistor ratio at every corner.

The start-up detector XMS1 pulls node ST low once the core runs. Until then a weak PMOS (0.3 uA) holds ST high and XMS3 pulls VBP down. At the end of the start-up bench ST sits at 24 to 32 mV, and XMS3 leaks under 10 nA.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VBP | out | gate and drain of the 10/1 PMOS reference at 2.4 uA (typ) |
| VBPC | out | PMOS cascode gate for 10/0.5 units over 10/1 sources |
| VBNC | out | NMOS cascode gate for 5/0.5 units over 5/2 sinks |
| VBN | out | gate and drain of two 5/2 NMOS fingers at 2.5 uA each |
| VBT | out | gate and drain of 13 trim DAC units (PMOS 1/10, source at VDD) |
| VCM | out | VDD/2 |
| VCMI | out | VDD/4 |

Build every mirror device from 10 um PMOS or 5 um NMOS fingers (ng = w/10u or w/5u). A single 20 um PMOS finger carries 30 % less current per micron than a 10 um one in these models.

## Results

Testbenches bias_op, bias_startup and trimdac_dc in benches/blocks. Currents are those of one bias unit (NMOS 5/2, PMOS 10/1) at VDD/2 on its drain, with and without a standard cascode. The margins are Vds minus the PSP saturation voltage of the unit under its cascode, read with `--schematic`.

| Quantity | tt | slow_cold | fast_hot |
|---|---|---|---|
| Block supply current (uA) | 37.8 | 29.5 | 50.6 |
| Sink unit, plain / cascoded (uA) | 2.95 / 2.36 | 2.08 / 1.63 | 4.11 / 3.43 |
| Source unit, plain / cascoded (uA) | 2.44 / 2.32 | 1.79 / 1.67 | 3.35 / 3.21 |
| NMOS sink margin (mV) | 63 | 68 | 65 |
| PMOS source margin (mV) | 72 | 53 | 91 |
| VBN, VBNC (V) | 0.269, 0.468 | 0.320, 0.522 | 0.218, 0.428 |
| VBP, VBPC (V) | 0.800, 0.590 | 0.624, 0.457 | 0.986, 0.729 |
| VCM, VCMI (V) | 0.600, 0.300 | 0.540, 0.270 | 0.660, 0.330 |
| Settling within 2 % after the 10 us ramp (us) | 0.59 | 0.67 | 0.53 |
| VCM within 2 mV after the ramp (us) | 0.63 | 1.11 | 0.29 |
| VCMI within 2 mV after the ramp (us) | 0.55 | 0.99 | 0.25 |

The last four rows are from `signoff sim benches/blocks/blocks.toml bias_op|bias_startup --corner C` with the MIM decoupling. The current settling is unchanged. The taps now settle more slowly than with the MOS decoupling, which gave 0.014, 0.014 and 0.006 us on VCM and 0.15, 0.25 and 0.09 us on VCMI (same testbench on the earlier schematic). A MOS gate below threshold holds little charge while the supply ramps, and the PMOS on VCMI followed VDD, whereas the MIM capacitors hold their full 5 pF to VSS throughout. The taps therefore lag the ramp by about the divider's time constant (44 kohm x 5 pF at tt).

### Slow supply ramp

The testbench bias_ramp ramps the supply over 1 ms (`signoff sim benches/blocks/blocks.toml bias_ramp --corner C`). The core follows the supply and never stays off. Its currents settle within 2 % of their final values before the ramp ends at every corner.

| Quantity | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Supply at half the final sink current (V) | 0.46 | 0.51 | 0.47 | 0.41 |
| Last 2 % excursion (ms from the ramp start) | 0.94 | 0.95 | 0.94 | 0.94 |
| Settling after the end of the ramp (us) | 0 | 0 | 0 | 0 |

## Design failures and fixes

- Wide single fingers. The first VBP diode was one 20 um finger, and a 10/1 copy of it carried 4.1 uA instead of 2.5 uA. Every device is now built from unit fingers.
- Trim mirror gain. A plain 5:1 NMOS mirror from a 0.3 V diode into a 0.73 V drain gave 22 % extra gain, and the gain changed by ±7 % over the corners. The NMOS output conductance is about 3 % per 100 mV even at L = 8 um. The mirror is now cascoded, and its gain holds within ±1 %.
- Unequal core branches. Without XMN1C, XMN1 at 0.8 V drain carried 23 % more than XMN2, and gm1·R moved by ±5 % with process. With the replica-biased cascode the branches agree within 1 %.
- Cascode margins. A 1.25/0.5 diode left the sink 40 mV below saturation. Long narrow diodes tracked poorly (73 to 150 mV over the corners). The diodes became 0.25/0.7 (NMOS) and 0.5/0.5 (PMOS).
- Swing edges at slow_hot. With the 0.25/0.7 VBNC diode, REF and so the OTA's folding nodes sat at 0.25 V at ss, 85 °C and 1.08 V. At the lower swing edge (0.29 V) the boosted NMOS cascode then had 44 mV across it, the hold loop's DC gain at the edges fell to 51.7 dB against 69.1 dB at mid-scale, and SFDR dropped to 81.8 dB. The VBNC diode is now 0.5/0.7 and the VBPC diode 0.7/0.5. The folding nodes sit at 0.18 V and LOADP at 0.90 V at slow_hot, which gives each cascode about 0.11 V at its swing edge. The edge gain rose to 59.3 dB at slow_hot (68.7 dB at tt, 0.5 dB below the earlier diodes), SFDR to 91.2 dB, and the gain error fell from 0.067 % to 0.055 % at slow_hot. A 1/0.7 and 1/0.5 pair went too far: the folding nodes fell to 0.09 V at slow_cold, the sinks left saturation and the gain error at slow_hot rose to 0.090 %. Figures from `signoff sim signoff/halsh.toml stability|sfdr|gain --corner slow_hot` on the schematic core. The sink and source margins in the results table above were read with the earlier diodes.
- Start-up. With VBP held at VDD and NC at VSS for 2 us and then released, a core without XMS3 stays off at tt and slow_cold. With the start-up branch, NC passes 0.15 V within 55 ns of the release at all three corners. This check needs the core nodes on ports, so it is not one of the testbenches.
- Divider impedance. Four 88 kohm segments settled VCMI with a 0.5 us time constant. The segments are now 44 kohm.

## Layout

The cell is drawn by layout/halsh_bias.tcl from the kit's generators and is built with `make layout LAYOUT_CELLS=halsh_bias`. Magic writes the rppd and rhigh resistors without EXTBlock, and rhigh without nSD, so the layout target then runs tools/resistor_layers.py on the GDS, which adds both layers over every resistor body in any cell of the hierarchy. The configuration signoff/halsh_bias.toml therefore names build/layout/halsh_bias.gds and not the .mag, because a .mag is judged as the GDS that Magic writes, which lacks them.

Devices sit in three rows under a strip of pads, with the resistor arrays at the right end. The top row holds the PMOS core and its mirrors (10/1 fingers), the trim sinks XMTS and XMTO, the start-up detector and injector (XMS1, XMS3) and the VBNC diode. The middle row holds the core NMOS mirror with its cascodes, the VBN and VBPC devices, the start-up pull-up XMS2 and the Vgs/R branch, and the bottom row holds the 13 trim units with the cascoded 5:1 mirror. An empty stretch of 88.08 um is left in the top row where the MOS decoupling stood, so that the devices right of it and every pad keep their positions. The VCMI and VCM pads are fixed at their earlier x, because only the divider now pins those nets. The matching devices are placed as follows.

| Group | Order, left to right | Ends |
|---|---|---|
| Core PMOS | XMP2 (2 fingers), XMP1, XMP2 (2 fingers) | a dummy at each end of each strip |
| Core NMOS, XNM | D N1 N1 N2 N2 Q1 Q1 Q1 Q1 N2 N2 N1 N1 D (XMN1, XMN2, XMQ1) | dummies on VSS |
| XRC | 2 stripes of 21.86 um | a dummy stripe at each end, on VSS |
| XRV | 6 stripes of 24.11 um | a dummy stripe at each end, on VSS |
| XRD1 to XRD4 | stripes 1 and 8, 2 and 7, 3 and 6, 4 and 5 of 8 (6.75 um each) | a dummy stripe at each end, on VSS |

The resistor stripes are joined in Metal1 inside a substrate guard ring tied to VSS. Each divider segment is a pair of stripes placed symmetrically about the array's centre, so a linear gradient leaves VCM/VDD and VCMI/VDD unchanged. Every rppd head adds 70 ohm, and a serpentine has two heads for each stripe, so the XRC and XRV stripes are shortened until the drawn resistors equal the schematic's (22.48 and 74.3 kohm at tt and 27 °C). LVS still matches their lengths, 43.72 against 44 um and 144.66 against 146 um, within its 1 % tolerance.

Gates are strapped up in Metal2 to Metal3 tracks in the channel above their row. A contact on a finger 1 um wide or more reaches its track through a Via2 on its own Metal2 strip, with the track running over the row. Narrower fingers, the guard-ring rails and any net that finds no free lane over its row are strapped down to the channel below. A net in more than one channel or row gets a vertical Metal4 spine. The block's own wiring stays on Metal4 and below, because the decoupling capacitors cover it. The ports are 1.2 um pads of Metal3 under Metal4 along the top edge, labelled on Metal3 in the schematic's port order, with VDD and VSS at both ends. RS, the core net that the whole-circuit benches probe, is brought to a pad of its own with a plain label, so that the level above can label it on metal too. The pad centres, all at y = 34.11 um, are listed below from the same build.

| Pad | x (um) | Pad | x (um) |
|---|---|---|---|
| VDD | 0.60, 214.36 | VBT | 92.57 |
| VSS | 3.80, 211.16 | VCMI | 111.88 |
| RS | 25.86 | VBN | 125.87 |
| VBP | 41.48 | VCM | 141.84 |
| VBNC | 89.37 | VBPC | 172.65 |

The decoupling capacitors cover the whole cell in two rows of 16.3 um, with eight columns of 25.45 um. Units are placed from the generator's single cell, because Magic's cap_cmim generator limits w and l to 30 um and its arrays leave the bottom plates of neighbouring columns apart. The units are placed 0.6 um apart (MIM.b), so their Metal5 plates overlap into one VSS plate, which is tied by Via4 to both VSS spines. Each tap's top plates are joined by one TopMetal1 sheet. The table lists the columns from the left.

| Columns | Net | Top plate pad (x, um) |
|---|---|---|
| 1 to 4 (XCI1 to XCI8) | VCMI | 105.6, joined by Metal4 to the VCMI spine at 111.88 |
| 5 and 6, 7 and 8 (XCM1 to XCM8) | VCM | 160.9, between columns 6 and 7, joined by Metal4 to the VCM spine at 141.84 |

A top plate pad is a Metal5 island in a hole of the VSS plate, with a TopVia1 to the sheet and a Via4 to a Metal4 strap 2.2 um under the top edge. The VCMI pad stands 2.4 um from the VCM capacitors to keep its TopMetal1 1.64 um from the VCM sheet (TM1.b). The script reports an error if a strap would cross the spine of another net.

The testbench bias_core.sp in benches/blocks holds the block alone. It prints the core current as the voltage across XRC divided by the resistance of XRC at the corner, which it computes from the kit's sheet resistance, TC1 of 170 ppm/K, TC2 of 0.4 ppm/K² and two 70 ohm heads. The limits, 1.5 and 3.7 uA, lie 15 % beyond the slow_cold and fast_hot figures, so that a fault in the resistor or the core mirror shows. It also prints divider_error_pct, the larger of |2·VCM/VDD − 1| and |4·VCMI/VDD − 1|, which row divider_ratio holds to 0.1 %. The figures below are from `signoff run signoff/halsh_bias.toml --out build/signoff/bias` on the extracted layout.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Core current, row core_current (uA) | 2.382 | 1.772 | 2.473 | 3.223 |
| Divider error, row divider_ratio (%) | 0.00014 | 0.00013 | 0.00013 | 0.00015 |
| Block supply current (uA) | 37.8 | 29.5 | 36.3 | 50.4 |

| Figure | Value |
|---|---|
| Outline | 215.1 x 34.4 um, from (0, 0.3) |
| Area, halsh_bias.area_um2 | 7403 um2 |
| DRC, kit deck, and LVS | pass |
| Wiring, halsh_bias.wiring_fF | 1345 fF |

The following failures were met while drawing.

- Two Metal2 stubs in a channel clashed (QG beside an NC gate). The script's own check caught it, and the fix was a different order of the PMOS row.
- Adjacent EXTBlock shapes were 0.12 um apart (EXTB.b, 0.31 um). tools/resistor_layers.py now closes gaps up to 0.32 um between stripes, and does the same for nSD.
- The resistor generator puts a small Metal2 pad on every head (M2.d). The resistors are now drawn with `vias 0`, and the script places a Via1 with its own pads on each head that reaches a track.
- Those Via1 were first painted 0.19 um square, and Magic wrote no cut, which left every head open in LVS. They are now painted at Magic's 0.2 um contact size.
- On the 0.15 and 0.3 um fingers (XMS2, XMS3) the generator leaves 0.063 um² of Metal1 on each contact (M1.d) and a full-length gate contact 0.1 um from it (M1.b). Those fingers now get gate contacts over half the length (`polycov` and `viagate` 50), and their contact metal is widened toward the gate.
- A Via1 at the end of a 0.2 um stub on the resistor ring ties lacked its Metal2 end cap (M2.c1). A Metal2 pad now covers each of those vias.
- Once tracks ran over the rows, a contact of a narrow finger whose net had a track over the row got a Via2 above its strip, which left it open in LVS and broke M3.d and V2.c1. The pin and the via are now decided by one rule.
- Splitting XRC and XRV into stripes of the schematic's length added heads, which made them 0.6 % and 0.95 % higher than the schematic's. The stripes were shortened as described above.
- Divider ratio at fast_hot. With MOS decoupling (XCM1, XCM2 NMOS on VCM and XCI1, XCI2 PMOS on VCMI), VCMI/VDD read 0.177 % high and VCM/VDD 0.054 % low at fast_hot, against the 0.1 % target. The gate leakage into the divider at ff and 85 °C caused it, since both ratios fell within 0.001 % with the decoupling removed from the deck. The decoupling is now cap_cmim, and the error is under 0.0002 % at all four corners.
- A first capacitor unit asked of the generator at 49 x 33.2 um came out 30 x 30 um, because the generator clamps w and l to 30 um without a message. The units are now 25.45 x 16.3 um in two rows.

The start-up, ramp and trim testbenches (bias_startup.sp, bias_ramp.sp, trimdac_dc.sp) were not run on the extracted layout. The ramp testbench bias_ramp was not rerun with the MIM decoupling.

## Open problems

- The trim step holds within ±1.1 % at tt, slow_cold and fast_hot only because the process and temperature errors cancel there. At ss and 27 °C the step is 7.4 % high, at ff and 27 °C 7.3 % low, at ss and 85 °C 7.8 % high, and at ff and −20 °C 7.1 % low (same testbench, corners set by hand). The Vgs/R term carries the NMOS threshold spread (±39 mV on a reference near 0.45 V). A ratio of rhigh to rppd cannot replace it, because their corners differ (±25 % against ±10 %).
- VCMI moves by 5 mV (7 mV at slow_cold) when the bottom plates dump 0.25 pC each period (a 50 mV input common-mode error on 2 × 2.52 pF). This is a common-mode shift only.
- VBP is the core's own diode, so charge coupled from the OTA tail and loads disturbs the core directly.
- The PMOS cascode margin is 53 mV at slow_cold, just under the 60 mV target.
- VCM and VCMI settle within 2 mV 1.11 and 0.99 us after the supply ramp at slow_cold, later than the core currents (0.67 us). Splitting each tap's capacitance between VDD and VSS in the divider's ratio (VCM 4 units to each rail, VCMI 2 units to VDD and 6 to VSS) removes the lag, and both taps then settle at once at tt, slow_cold and fast_hot (bias_startup on a schematic with that split, run by hand). The layout would then need a VDD bottom plate apart from the VSS one, which the VDD spines at the cell's ends can reach.
