# halsh_switches

The block holds every switch around the two sampling capacitors. In track (PH1 with SEL = 00) the bootstrapped NMOS pair of the channel that CH names connects that channel's inputs to the bottom plates while the bottom-plate switches hold the summing nodes at VCMI on PH1A, and the output short joins OUTP and OUTN. PH1A falls first, so the sample is taken when the summing nodes float, and the input switches open about 1 ns later. In hold (PH2) transmission gates connect SIGP to OUTP and SIGN to OUTN. The test mux replaces the input by VCM or by the reference in either polarity.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IN0P, IN0N ... IN3P, IN3N | input | four channels, each VCM +- 0.25 V from 2 kohm a side |
| REFP, REFN | input | test reference, REFP - REFN = 0.4 V about VCM |
| VCM | input | shorted-input level for SEL = 01 |
| VCMI | input | bottom-plate target, VDD/4 |
| SEL1, SEL0 | input | 00 input, 01 both SIG to VCM, 10 SIGP from REFP and SIGN from REFN, 11 swapped |
| CH1, CH0 | input | channel connected while SEL = 00, CH1 the MSB |
| PH1, PH1B, PH1A, PH1AB, PH2, PH2B | input | phases from halsh_clkgen |
| SIGP, SIGN | inout | bottom plates |
| SUMP, SUMN | inout | summing nodes |
| OUTP, OUTN | inout | OTA outputs |

SEL is decoded by three NAND3 gates with PH1 for the test mux. Each channel has a NAND4 of PH1, INSEL (a NOR of SEL1 and SEL0, high for SEL = 00) and the two CH bits or their inverses, so a path closes only while PH1 is high and its code is present. PH1 drives the device next to each gate's output, so every path opens one gate delay after PH1 falls, and the NAND4's stack of 2 um devices keeps a channel's turn-on as fast as the test mux's. SEL and CH must not change while PH1 is high.

## Channels

Each channel has its own pair of bootstrapped switches (XBkP and XBkN) with their own boost capacitors, its own NAND4 (XDk) and its own plate release (XRk), so an off channel keeps its capacitors charged and its X node grounded. Every channel's main devices drain onto SIGP and SIGN, so the three off pairs load the bottom plates with their drain junctions. The main device's well sits on X, which MN1 holds at VSS while the channel is off, so the drain junction on SIG stays reverse-biased when SIG dips by about 0.55 V at the PH1 fall or holds another channel's value.

| Figure | tt | slow_hot | fast_hot | Limit |
|---|---|---|---|---|
| crosstalk_mv, channel 0 against its mean | 0.00063 | 0.00063 | 0.00042 | 0.12 |
| error_mv, channels 1 to 3 against their inputs | 0.655 | 0.718 | 0.722 | 5 |
| off_input_na, an off pin 0.6 V from the sampled side | 0.055 | 0.065 | 3.47 | 10 |

These figures come from the scan bench (benches/scan.sp) on the extracted macro in the whole run that the README names. The same bench on the schematic with 1 ns steps, before the layout was redrawn, read 3.7e-5, 3.9e-6 and 1.4e-4 mV of crosstalk, 0.36, 0.46 and 0.40 mV of error and 0.054, 0.064 and 3.5 nA at tt, slow_hot and fast_hot. With the bench free of noise, channel 0's held values move by less than a microvolt, so crosstalk_mv shows the simulator's resolution more than a real coupling. The off-pin current is the drain leakage of the off main devices, largest at fast_hot on the plus pins, where the pin stands highest above SIG.

## Bootstrapped switch

The main device is an NMOS 8/0.13. While the switch is off, a 0.43 pF cap_cmim (17 x 17 um) is charged to VDD between Y and X. When it turns on, MP4 places the capacitor between the input and the gate, so Vgs stays at 90 to 93 % of VDD over the input range. Between gate and channel every device sees at most about VDD in steady state. The boosted net G rises to VDD plus the input, so every NMOS with a terminal on G stands in an isolated p-well on its own low-side node: MS, MN3 and MN8 share one well on X, and MN7 stands on N1 (see Device voltages). MN7 protects MN10 from the boosted gate, and MP11 with MN10 forms an inverter on ENB that drives N1 to VDD in track, so N1 never follows the boosted gate above VDD. The wells of MP2 and MP4 sit on Y. The bottom plate X is released a few hundred picoseconds after the gate starts to rise (ENINX from a NAND of ENIN with its delayed copy), otherwise charging the gate pulls X below VSS.

## Sizes

| Switch | Devices | Reason |
|---|---|---|
| Bootstrapped input | NMOS 8/0.13 in the well on X, boost capacitor 0.43 pF | 0.10 kohm worst at slow_cold, 1 % spread |
| Bottom plate | NMOS 4/0.15, dummy 2/0.15 on PH1AB | 0.47 kohm at VCMI, small channel charge |
| Hold | NMOS 10/0.5 with PMOS 20/0.3 | 0.68 kohm worst at slow_cold |
| Output short | NMOS 4/0.5 with PMOS 8/0.3 | 2.4 kohm at VCM, slow_cold |
| Test mux | NMOS 3/0.5 with PMOS 6/0.3 | 4.0 kohm worst at slow_cold |

## On-resistance

The testbench benches/blocks/switches_ron.sp holds the phases at DC levels and sweeps each switch over its range with 5 mV across it. The bootstrapped switch is measured in a transient after one off phase, with the input ramped through VCM +- 0.3 V (0.24 to 0.84 V at 1.08 V). The figures come from `signoff sim benches/blocks/blocks.toml switches_ron --corner NAME` on the schematic. The body of the main switch follows its source, so its threshold no longer rises with the input and the spread stays near 1 %.

| Figure (ohm) | Limit at slow_cold | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Bootstrapped input, IN0P side, max | 300 | 83 | 99 | 86 |
| Bootstrapped input, IN0N side, max | 300 | 85 | 102 | 87 |
| Bootstrapped spread, max/min - 1 (%) | 30 | 0.8 | 1.2 | 2.4 |
| Hold, VCM +- 0.25 V, max | 2000 | 266 | 683 | 172 |
| Output short at VCM | 5000 | 1086 | 2359 | 775 |
| Test mux, VCM +- 0.2 V, max | 10000 | 1614 | 3988 | 1059 |
| Bottom plate at VCMI | | 305 | 472 | 261 |

## Tracking and select decode

The testbench benches/blocks/switches_tran.sp runs halsh_clkgen, this block and halsh_caps for seven periods with SEL = 00, 00, 00, 01, 10, 11, 00. A 62.5 kHz, 1 Vpp differential sine drives the inputs through 2 kohm. A transconductance stand-in (300 uS, gain 30000, 2 pF a side) closes the hold loop. SIG is read 0.5 ns before PH1A falls and the output 450 ns after.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Tracking error at the sample instant (mV) | 0.80 | 0.88 | 0.73 |
| Same as a delay (ns) | 5.4 | 6.0 | 4.9 |
| SEL = 01, SIG from VCM (mV) | 0.001 | 0.005 | 0.001 |
| SEL = 10, SIGP - SIGN from +0.4 V (mV) | 0.001 | 0.000 | 0.001 |
| SEL = 11, SIGP - SIGN from -0.4 V (mV) | 0.001 | 0.002 | 0.000 |
| Held output against the sample, worst (mV) | 0.05 | 0.16 | 0.47 |
| Hold drift over 400 ns (uV) | 94 | 159 | 52 |
| Input current in hold, worst mean over 300 ns (nA) | 0.88 | 0.86 | 3.72 |
| Boosted gate, highest (V) | 1.98 | 1.82 | 2.13 |
| N1 of either switch, highest (V) | 1.25 | 1.13 | 1.43 |
| Gate-oxide voltage above VDD, transient (mV) | 44 | 50 | 121 |
| Drain-source voltage above VDD, transient (mV) | 45 | 120 | 99 |
| Boost capacitor bottom plate, lowest (mV) | -5 | -24 | -2 |

The figures come from `signoff sim benches/blocks/blocks.toml switches_tran --corner NAME` on the schematics, with MS in the well on X and N1 driven in track. The tracking error is the linear lag of the 2 kohm source with the sampling capacitor, about 6 ns, and it is the same in every input period, so the kickback has settled well before the sample. Each SEL code reproduces its own source within 6 uV, which shows that no other path conducts.

The held output error and the hold drift grow with the held value, about 0.19 mV per volt over 400 ns at tt. They come from the hold transition and the hold loop, not from the wells: with every bootstrap bulk on VSS the testbench gives 94 uV at tt and 0.63 mV of held error at fast_hot (run with ngspice's rshunt at 1e15 ohm, without which that operating point fails). When PH1 falls, the gate of MS drops by about 2 V into SIG while SUM floats, which pulls both nodes down by about 0.55 V before the hold switch closes, and SUM briefly sits 0.2 V below VSS. With MS in the well on IN, the held error at fast_hot was 1.02 mV. With MS in the well on X it is 0.47 mV, because the drain junction on SIG no longer conducts when SIG dips.

The table above is from the one-channel schematic. The same testbench on the four-channel schematic, with channel 0 driven, the other channels at VCM through 2 kohm and CH = 00, gives the same tracking error (0.81, 0.89 and 0.74 mV), lag, input current, boosted gate and N1 at tt, slow_cold and fast_hot, and every SEL code within 6 uV. Four figures moved: the held output against the sample at fast_hot from 0.47 to 1.35 mV, the drain-source voltage above VDD at slow_cold from 120 to 151 mV, the lowest boost plate at slow_cold from -24 to -28 mV and the hold drift at slow_cold from 159 to 163 uV. The held error at fast_hot does not change with the idle inputs tied to the signal source or left open, and SUMP now dips to -0.265 V at the PH1 fall against -0.248 V. Its cause was not traced further. The whole circuit's gain_error and function rows, which include it, stay far inside their limits.

Before N1 was driven in track it floated above VDD and reached 1.62 V on the N side at fast_hot, and the input drew 4.01 nA in hold there. The testbench now reads N1 on both sides.

## Device voltages

The testbench benches/blocks/switches_stress.sp holds every terminal pair of every device to 1.65 V, the VGS limit of the thin-oxide devices at 125 C in section 2.1 of the SG13G2 Process Specification. It drives this block alone. The phases come from pulse sources through 200 ohm with 0.15 ns edges, timed as the clock generator's at tt, SEL and CH come through 1 kohm, and the inputs come through 2 kohm. The block is loaded with 2.52 pF of cap_cmim a side and the OTA stand-in of switches_tran.sp. The run starts in hold and then has eleven tracks of 50 ns, one every 100 ns: SEL = 01, 10 and 11 with the inputs at VCM, then each channel twice, first with its plus input low and then high, swapped in the hold after each. The other channels stand at the opposite end of the range in track and move with CH, so every input stands opposite its bottom plate in every hold, and every bootstrapped switch turns on and off at both ends of the input range. For each of the 218 transistors of the schematic the testbench takes the largest of the six voltages between drain, gate, source and bulk over the whole run, from the inner nets probed as in the schematic. It prints the largest as max_device_v, the largest of each kind of pair, and an echo line that names the device and pair. The device list is typed out by benches/blocks/switches_stress_devices.py from the schematic into switches_stress_devices.spice, which must be written again after every change of the schematic. An empty pulse source puts breakpoints over each SEL and CH edge, because the default steps read the dip of the decode stacks below VSS 25 mV low.

The four bootstrap devices that reach the boosted gate stand in isolated p-wells, and the testbench reads their bulks from the same nets as the schematic.

| Device | Terminals (d g s) | Bulk | Reason |
|---|---|---|---|
| MS | OUT G IN | X | the gate sees the boost voltage, and both junctions stay reverse-biased while the switch is off |
| MN3 | X G IN | X | a well on IN would forward-bias the drain on X while MN1 grounds it |
| MN8 | P G X | X | shares the well of MN3 |
| MN7 | G VDD N1 | N1 | the drain on G sees G - N1 |

The testbench also prints hold_input_na, the largest mean current into any of the eight inputs over 200 ns late in two holds (inputs swapped, and inputs at VCM), clear of the edges' displacement current, and boot_mn7_vds_v over all eight switches. The figures below come from `signoff run signoff/halsh_switches.toml`, on the extracted netlist of the four-channel layout, in the CI run that the README names.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Any pair, max_device_v (limit 1.65 V) | 1.499 | 1.343 | 1.328 | 1.574 |
| Gate to drain or source, max_vgs_v (V) | 1.403 | 1.275 | 1.281 | 1.530 |
| Drain to source, max_vds_v (V) | 1.499 | 1.343 | 1.328 | 1.574 |
| Gate to bulk, max_vgb_v (V) | 1.405 | 1.275 | 1.281 | 1.532 |
| Drain or source to bulk, max_vjb_v (V) | 1.405 | 1.275 | 1.281 | 1.532 |
| MN7 drain to source, boot_mn7_vds_v (V) | 1.183 | 1.218 | 1.156 | 1.126 |
| Input current in hold, hold_input_na (nA) | 0.050 | 0.0003 | 0.061 | 3.33 |

At every corner the worst pair is XMN1 of the SEL = 01 decode gate (XDCM), from drain to source.

On the schematic the worst pair at fast_hot is XMN1 of channel 2's NAND4 from drain to source, 1.630 V (`signoff sim` with a copy of the configuration that names no layout), 20 mV inside the limit. It peaks when SEL steps from 00 to 01 while PH1 is low and CH = 00, because INSEL falls while that gate's stack floats. The same deck on the one-channel schematic read 1.592 V at tt and 1.619 V at fast_hot.

The same testbench on the extracted layout before the two changes (MS in a well on IN, N1 floating in track) gave these figures.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| max_device_v before (V) | 1.457 | 1.309 | 1.306 | 1.564 |
| max_device_v after (V) | 1.458 | 1.280 | 1.269 | 1.565 |
| hold_input_na before (nA) | 0.158 | 0.0013 | 14.38 | 17.68 |
| hold_input_na after (nA) | 0.050 | 0.0003 | 0.061 | 3.33 |

With one channel the worst pair at every corner was XMN1 of the SEL = 01 decode gate, from drain to source. These runs were made before the port trunks were drawn, and the row device_voltage of the one-channel macro read 1.558 V at fast_hot. When SEL steps from 01 to 10 while PH1 is low, S1B and SEL0 fall together and their gate charge pulls the floating stack nodes of that NAND3 below VSS until the junction clamps them at about -0.3 V. On the schematic it reaches 1.62 V at fast_hot (`signoff sim signoff/halsh_switches.toml stress --corner fast_hot --schematic`), 31 mV inside the limit. Before N1 was driven, the worst pair at slow_cold and slow_hot was MN10 of a bootstrap, whose drain N1 was lifted above VDD at turn-on.

The gate of MS, MN3 and MN8 sees at most the boost voltage against its bulk on X, and the drain of MN7 sees G - N1, 1.14 V at fast_hot. Before the wells were drawn, all four bulks were the substrate, and the gate-to-bulk pair of MS reached 1.93 V at tt and 2.08 V at fast_hot.

The wells form junctions with the deep n-well on VDD, which the netlist does not hold. The X well sits at VSS while the switch is off and at the input while it is on, so it stays reverse-biased against the deep n-well on VDD. N1 is driven to VDD by MP11 in track and to VSS by MN10 in hold, so the N1 well stays within the rails except for the short step at turn-on.

While the switch is off, MN1 holds X, and so the well of MS, at VSS, and both junctions of MS stay reverse-biased whatever the input and SIG do. With the well on IN, the drain junction on SIG was forward-biased whenever the input stood above SIG in hold, by up to 0.58 V at fast_hot, and the input drew up to 17.7 nA. The vertical parasitic NPN formed by a drain, the well and the deep n-well is not modelled.

The well of MP2 and MP4 (Y) also rises to about VDD plus the input against the substrate. That junction is no terminal pair of a device in the netlist, so it is not measured.

## Layout

The cell is drawn by layout/halsh_switches.tcl from the kit's generators and is built with `make layout LAYOUT_CELLS=halsh_switches`. Devices sit in fourteen rows, from the bottom: the hold, short and test-mux NMOS and their PMOS, then for each channel from 0 to 3 its bootstrap NMOS and its MP2 and MP4 in one NWell island on Y a side, then the channel decode and plate release NMOS and their PMOS, and last the select decode NMOS and PMOS with MP5 and MP11 of every switch. Every switch of the plus side is the mirror image of its minus twin about the vertical axis, and the output short sits on the axis. Each boost capacitor stands beside its own bootstrap devices at the outer edge, level with them, and a channel's rows take at least 20 um, so the capacitors stack at that pitch.

In each bootstrap row MN9, MN1 and MN10 sit on the substrate near the axis, and MS with MN3 and MN8, and MN7, stand in two isolated p-wells at the outer end of each side, with the Y island above MS. Channel 0's row also holds the bottom-plate switches on the axis, and the other rows keep the same gap there, so that the wells of the four channels line up. Each well is a hole in one NWell ring over a deep n-well (nBuLay), and has its own p-tap strip below its devices, strapped to the well's net like a source. An n-tap along the top of the ring ties the ring and the deep n-well to VDD through the gate band. Magic writes nBuLay over every n-tap that touches the deep n-well, so this tap is kept inside it. The spacings below set the row.

| Spacing (um) | Drawn | Rule of the kit's deck |
|---|---|---|
| p-tap or device active to the NWell hole | 0.45 | nmosi.c, 0.39 |
| Active in the well to the nBuLay edge | 1.30 | nmosi.b, 1.24 |
| NWell ring over nBuLay | 0.85 | nmosi.d, 0.62 |
| NWell between two wells | 0.80 | NW.a, 0.62 |
| nBuLay to substrate N+ active | 1.70 | NBL.e, 1.00 |
| nBuLay to the substrate tie | 0.70 | NBL.f, 0.50 |
| NWell to the substrate tie | 0.30 | NW.f, 0.24 |

Each device has its gate contacts on top. Gates are strapped up in Metal2 to Metal3 tracks in the band above the row, and drains and sources are strapped down to the band below. A net used in more than one band gets a vertical Metal4 trunk. Shared nets run in the middle, plus-side nets to the left and minus-side nets to the right. Nets that do not overlap along a band share a track, with 0.6 um of Metal3 clear between them, and side trunks whose bands lie two apart share a column, so the four channels' gate, X and Y trunks stack over each other. Each track's reach is worked out before the rows are stacked: a tap net spans the band, an isolated well's net spans its cut, and every other net spans its contacts and its trunk. The summing-node tracks span the same width on both sides of the axis. The bottom plate of each capacitor reaches its trunk through a Metal5 tab, and the top plate comes down from TopMetal1 through TopVia1 to a Metal5 pad. A substrate tie runs under every NMOS row outside the isolated wells and an NWell tap under every PMOS row, so every N+ area is within about 3 um of a tie. The ports are labelled on Metal4 or Metal3 in the schematic's order.

| Figure | Value | Source |
|---|---|---|
| Size | 90.6 x 166.1 um, with the port trunks | the macro's layout log |
| Area, halsh_switches.area_um2 | 15,053 um2 | `signoff run signoff/halsh_switches.toml` in the CI run that the README names |
| DRC, kit deck | no violation | same run |
| LVS | 256 devices and 30 ports match | same run |

The planted fault tests/faults/switches_no_substrate_ties.patch leaves the substrate ties out, and the same run reports it through rule LU.b of the kit's deck. The deck counts the p-taps inside the isolated wells as ties, so the fault is reported in the hold and logic rows only (31 N+ areas). The corners beside the hold and logic rows are empty, because the boost capacitors set the cell's width. The isolated wells widen each bootstrap row to 48 um.

The following failures were met while drawing.

- The gate pads of adjacent fingers are 0.08 um apart in Metal1 (M1.b). A Metal1 bar now joins the pads of every multi-finger device.
- On devices 0.5 um wide, the generator's gate via comes within 0.12 um of the drain and source vias (M2.b). These devices are generated without a gate via, and the script places its own 0.45 um higher.
- Via pads on 0.2 um tracks left notches in Metal3 (M3.b). The tracks are now as wide as the pads (0.29 um).
- TopMetal1 enclosed TopVia1 by only 0.19 um (TV1.d). TopMetal1 now extends 0.45 um around the via.
- The tap via of each Y island came 0.2 um from the drain strap of MP4 (M2.b). The islands were widened by 0.2 um.
- The operating point of the stress testbench failed, because the run starts in hold, where the summing nodes float. 1 Gohm from each summing node to VCMI gives it a solution.
- The first four-channel cell gave every net of a band its own track and every side trunk its own column. It passed DRC and LVS at once, but stood 242 um tall (20,308 um2), because the channel decode band alone held 37 nets. Shared tracks and stacked side columns brought it to 15,053 um2.
- With shared tracks, a gate strap of a 0.5 um device could end 0.63 um from its track, under the Metal2 area rule (M2.d, 0.144 um2). A short strap now runs on past its track to 0.75 um.

The on-resistance and tracking testbenches (switches_ron.sp, switches_tran.sp) were not run on the extracted netlist. The whole-circuit benches simulate this block from its extracted layout, with its parallel fingers merged by `make extracted`.

## Problems met

For the macro every port got a Metal4 trunk to the cell's lower edge, where the level above reaches it. The first version sent the summing-node trunks to the upper edge instead. They then passed the select decode, whose nets lie on one side only, and PH1 coupled 365 aF to SUMP and nothing to SUMN, PH1A and PH1AB 43 and 55 aF more to SUMP. The summing-node trunks then left downwards, beside the OUTP and OUTN trunks, and the 1.65 fF between each summing node and its output added to the feedback capacitor. The macro's gain error rose from 0.02 % to 0.12 % and the model bench read 0.55 mV against the transistors. The summing-node trunks now stand in the middle of the centre group, on either side of VSS and between VDD and VCMI, so every track crosses both or neither, and the two summing-node tracks in the bootstrap band span the same width on both sides of the axis. Each summing node now sees 0.07 fF of its output, and the largest difference of any phase between SUMP and SUMN is 14 aF (PH1A).

The first bootstrap drove the boost capacitor's bottom plate to -0.3 V at turn-on. X floats between the release of MN1 and the turn-on of MN3, and charging the switch gate from the capacitor pulls both plates down. MP5 and MN9 then saw 1.56 V at 1.2 V. MN1 is now driven by ENINX, which keeps X grounded until the gate has risen, and the excess is below 0.1 V.

At turn-off, MN10 pulled N1 down faster than the boosted gate could follow, so MN7 saw 1.53 V from drain to source at tt. A wide MN7 (4 um) over a narrow MN10 (0.5 um) brought this to 1.32 V at tt and 1.30 V at slow_cold. The residual is set by the input level plus a threshold while the gate is still boosted, and only a different discharge path for the gate would remove it.

In the first decode check, SIG was read at the PH1A edge itself and showed 5 to 6 mV from VCM in the SEL = 01 period. That was the bottom-plate charge injection passing through the capacitor before the mux settled it, not a wrong path, and the testbench now reads SIG 0.5 ns ahead of the edge.

With every bootstrap bulk on the substrate, the row device_voltage failed at every corner (1.93 V at tt, 2.08 V at fast_hot), because the gates of MS, MN3 and MN8 and the drain of MN7 rise to VDD plus the input against the substrate. These devices now stand in isolated p-wells. The first version put MN3 in the well of MS on IN. MN1 grounds X while the switch is off, so the drain of MN3 forward-biased that well by the input voltage, and the input drew 53 uA at fast_hot. MN3 then shared the well of MN8 on X, and the input drew at most 18 nA in hold. MS has since moved into that well too, and the input draws at most 3.7 nA in hold.
