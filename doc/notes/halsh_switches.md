# halsh_switches

The block holds every switch around the two sampling capacitors. In track (PH1 with SEL = 00) a bootstrapped NMOS connects each input to its bottom plate while the bottom-plate switches hold the summing nodes at VCMI on PH1A, and the output short joins OUTP and OUTN. PH1A falls first, so the sample is taken when the summing nodes float, and the input switches open about 1 ns later. In hold (PH2) transmission gates connect SIGP to OUTP and SIGN to OUTN. The test mux replaces the input by VCM or by the reference in either polarity.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | signal, VCM +- 0.25 V, from 2 kohm each |
| REFP, REFN | input | test reference, REFP - REFN = 0.4 V about VCM |
| VCM | input | shorted-input level for SEL = 01 |
| VCMI | input | bottom-plate target, VDD/4 |
| SEL1, SEL0 | input | 00 input, 01 both SIG to VCM, 10 SIGP from REFP and SIGN from REFN, 11 swapped |
| PH1, PH1B, PH1A, PH1AB, PH2, PH2B | input | phases from halsh_clkgen |
| SIGP, SIGN | inout | bottom plates |
| SUMP, SUMN | inout | summing nodes |
| OUTP, OUTN | inout | OTA outputs |

SEL is decoded by four NAND3 gates with PH1, so a path closes only while PH1 is high and its code is present. SEL must not change while PH1 is high.

## Bootstrapped switch

The main device is an NMOS 8/0.13. While the switch is off, a 0.43 pF cap_cmim (17 x 17 um) is charged to VDD between Y and X. When it turns on, MP4 places the capacitor between the input and the gate, so Vgs stays at 90 to 93 % of VDD over the input range. Between gate and channel every device sees at most about VDD in steady state, but the boosted nets G and Y rise to VDD plus the input against the substrate (see Device voltages). MN7 protects MN10 from the boosted gate, and the wells of MP2 and MP4 sit on Y. The bottom plate X is released a few hundred picoseconds after the gate starts to rise (ENINX from a NAND of ENIN with its delayed copy), otherwise charging the gate pulls X below VSS.

## Sizes

| Switch | Devices | Reason |
|---|---|---|
| Bootstrapped input | NMOS 8/0.13, boost capacitor 0.43 pF | 0.14 kohm worst at slow_cold, 24 % spread |
| Bottom plate | NMOS 4/0.15, dummy 2/0.15 on PH1AB | 0.47 kohm at VCMI, small channel charge |
| Hold | NMOS 10/0.5 with PMOS 20/0.3 | 0.68 kohm worst at slow_cold |
| Output short | NMOS 4/0.5 with PMOS 8/0.3 | 2.4 kohm at VCM, slow_cold |
| Test mux | NMOS 3/0.5 with PMOS 6/0.3 | 4.0 kohm worst at slow_cold |

## On-resistance

The testbench benches/blocks/switches_ron.sp holds the phases at DC levels and sweeps each switch over its range with 5 mV across it. The bootstrapped switch is measured in a transient after one off phase, with the input ramped through VCM +- 0.3 V (0.24 to 0.84 V at 1.08 V).

| Figure (ohm) | Limit at slow_cold | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Bootstrapped input, INP side, max | 300 | 104 | 136 | 98 |
| Bootstrapped input, INN side, max | 300 | 107 | 141 | 99 |
| Bootstrapped spread, max/min - 1 (%) | 30 | 15 | 24 | 10 |
| Hold, VCM +- 0.25 V, max | 2000 | 266 | 683 | 172 |
| Output short at VCM | 5000 | 1086 | 2359 | 775 |
| Test mux, VCM +- 0.2 V, max | 10000 | 1614 | 3988 | 1059 |
| Bottom plate at VCMI | | 305 | 472 | 261 |

## Tracking and select decode

The testbench benches/blocks/switches_tran.sp runs halsh_clkgen, this block and halsh_caps for seven periods with SEL = 00, 00, 00, 01, 10, 11, 00. A 62.5 kHz, 1 Vpp differential sine drives the inputs through 2 kohm. A transconductance stand-in (300 uS, gain 30000, 2 pF a side) closes the hold loop. SIG is read 0.5 ns before PH1A falls and the output 450 ns after.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Tracking error at the sample instant (mV) | 0.86 | 0.96 | 0.78 |
| Same as a delay (ns) | 5.8 | 6.5 | 5.3 |
| SEL = 01, SIG from VCM (mV) | 0.000 | 0.005 | 0.000 |
| SEL = 10, SIGP - SIGN from +0.4 V (mV) | 0.000 | 0.000 | 0.001 |
| SEL = 11, SIGP - SIGN from -0.4 V (mV) | 0.000 | 0.000 | 0.001 |
| Held output against the sample, worst (mV) | 0.06 | 0.17 | 0.03 |
| Hold drift over 400 ns (uV) | 3.2 | 5.6 | 1.8 |
| Boosted gate, highest (V) | 1.94 | 1.79 | 2.09 |
| Gate-oxide voltage above VDD, transient (mV) | 64 | 74 | 82 |
| Drain-source voltage above VDD, transient (mV) | 116 | 222 | 59 |
| Boost capacitor bottom plate, lowest (mV) | -77 | -59 | -99 |

The tracking error is the linear lag of the 2 kohm source with the sampling capacitor, about 6 ns, and it is the same in every input period, so the kickback has settled well before the sample. Each SEL code reproduces its own source within 6 uV, which shows that no other path conducts. The hold drift is the stand-in's settling and is far below 50 uV.

## Device voltages

The testbench benches/blocks/switches_stress.sp holds every terminal pair of every device to 1.65 V, the VGS limit of the thin-oxide devices at 125 C in section 2.1 of the SG13G2 Process Specification. It drives this block alone. The phases come from pulse sources through 200 ohm with 0.15 ns edges, timed as the clock generator's at tt, SEL comes through 1 kohm, and the inputs come through 2 kohm. The block is loaded with 2.52 pF of cap_cmim a side and the OTA stand-in of switches_tran.sp. The run starts in hold and then has five track periods: INP at VCM - 0.25 V with INN at VCM + 0.25 V, the reverse, and SEL = 01, 10 and 11. Every switch therefore turns on and off at both ends of the input range. For each of the 86 devices of the schematic the testbench takes the largest of the six voltages between drain, gate, source and bulk over the whole run, from the inner nets probed as in the schematic. It prints the largest as max_device_v, the largest of each kind of pair, and an echo line that names the device and pair.

The figures below come from `signoff run signoff/halsh_switches.toml`, on the extracted netlist of the layout.

| Figure (V) | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Any pair, max_device_v (limit 1.65) | 1.93 | 1.77 | 1.77 | 2.08 |
| Gate to drain or source, max_vgs_v | 1.46 | 1.26 | 1.27 | 1.52 |
| Drain to source, max_vds_v | 1.46 | 1.28 | 1.27 | 1.56 |
| Gate to bulk, max_vgb_v | 1.93 | 1.77 | 1.77 | 2.08 |
| Drain or source to bulk, max_vjb_v | 1.93 | 1.77 | 1.77 | 2.08 |
| MN7 drain to source, boot_mn7_vds_v | 1.20 | 1.20 | 1.15 | 1.23 |

At every corner the worst pair is the gate to bulk of the main switch XMS of XBSP. The gates of MS, MN3 and MN8 sit on the boosted net G, which reaches VDD plus the input while the switch is on. Their channels are inverted and follow the input, so the oxide itself sees about VDD, but the gate-to-bulk pair exceeds 1.65 V at every corner. The drain of MN7 is on the same net, so its drain-to-bulk junction sees the same value. The row device_voltage keeps its 1.65 V limit and fails at every corner for this reason alone, and the bootstrap is not changed for it. The well of MP2 and MP4 (Y) also rises to about VDD plus the input against the substrate. That junction is no terminal pair of a device in the netlist, so it is not measured.

Every other pair stays below 1.65 V. The closest is XMN1 of the SEL = 01 decode gate, with 1.56 V at fast_hot (1.63 V on the schematic, from `signoff sim signoff/halsh_switches.toml stress --corner fast_hot --schematic`). When SEL steps from 01 to 10 while PH1 is low, S1B and SEL0 fall together and their gate charge pulls the floating stack nodes of that NAND3 below VSS until the junction clamps them at about -0.3 V. The next is N1 of the bootstrap at turn-on, which the rising gate lifts above VDD through MN7 and about 2.3 fF of wiring between G and N1 (1.46 V at tt on XMN10 of XBSN). MN7 itself stays within VDD + 0.12 V from drain to source.

## Layout

The cell is drawn by layout/halsh_switches.tcl from the kit's generators and is built with `make layout LAYOUT_CELLS=halsh_switches`. Devices sit in six rows, from the bottom: the hold, short and test-mux NMOS, their PMOS, the bootstrap NMOS with the bottom-plate switches, MP2 and MP4 in one NWell island on Y a side, the select, decode and release NMOS, and their PMOS. Every switch of the INP and SIGP side is the mirror image of its INN and SIGN twin about the vertical axis, and the output short sits on the axis. Each boost capacitor stands beside its own bootstrap devices at the outer edge, level with them.

Each device has its gate contacts on top. Gates are strapped up in Metal2 to one Metal3 track per net in the band above the row, and drains and sources are strapped down to the band below. A net used in more than one band gets a vertical Metal4 trunk. Shared nets run in the middle, P-side nets to the left and N-side nets to the right. The bottom plate of each capacitor reaches its trunk through a Metal5 tab, and the top plate comes down from TopMetal1 through TopVia1 to a Metal5 pad. A substrate tie runs under every NMOS row and an NWell tap under every PMOS row, so every N+ area is within about 3 um of a tie. The ports are labelled on Metal4 or Metal3 in the schematic's order.

| Figure | Value | Source |
|---|---|---|
| Size | 71.6 x 91.6 um | the GDS written by `make layout` |
| Area, halsh_switches.area_um2 | 6556 um2 | `signoff run signoff/halsh_switches.toml` |
| DRC, kit deck | no violation | same run |
| LVS | 88 devices and 22 ports match | same run |
| Wiring, halsh_switches.wiring_fF | 606 fF | same run |
| Wiring on SIGP, SIGN | 43 fF | extracted netlist of the same run |
| Wiring on SUMP, SUMN | 7 fF | same netlist |
| Wiring on the boosted gate G | 12 fF | same netlist |

The planted fault tests/faults/switches_no_substrate_ties.patch leaves the substrate ties out, and the same run reports it through rule LU.b of the kit's deck. The area is above what the rows need, because the band heights are set by the number of nets, and the corners beside the hold and logic rows are empty.

The following failures were met while drawing.

- The gate pads of adjacent fingers are 0.08 um apart in Metal1 (M1.b). A Metal1 bar now joins the pads of every multi-finger device.
- On devices 0.5 um wide, the generator's gate via comes within 0.12 um of the drain and source vias (M2.b). These devices are generated without a gate via, and the script places its own 0.45 um higher.
- Via pads on 0.2 um tracks left notches in Metal3 (M3.b). The tracks are now as wide as the pads (0.29 um).
- TopMetal1 enclosed TopVia1 by only 0.19 um (TV1.d). TopMetal1 now extends 0.45 um around the via.
- The tap via of each Y island came 0.2 um from the drain strap of MP4 (M2.b). The islands were widened by 0.2 um.
- The operating point of the stress testbench failed, because the run starts in hold, where the summing nodes float. 1 Gohm from each summing node to VCMI gives it a solution.

The on-resistance and tracking testbenches (switches_ron.sp, switches_tran.sp) were not run on the extracted netlist, and the whole-circuit benches still simulate this block's schematic.

## Problems met

The first bootstrap drove the boost capacitor's bottom plate to -0.3 V at turn-on. X floats between the release of MN1 and the turn-on of MN3, and charging the switch gate from the capacitor pulls both plates down. MP5 and MN9 then saw 1.56 V at 1.2 V. MN1 is now driven by ENINX, which keeps X grounded until the gate has risen, and the excess is below 0.1 V.

At turn-off, MN10 pulled N1 down faster than the boosted gate could follow, so MN7 saw 1.53 V from drain to source at tt. A wide MN7 (4 um) over a narrow MN10 (0.5 um) brought this to 1.32 V at tt and 1.30 V at slow_cold. The residual is set by the input level plus a threshold while the gate is still boosted, and only a different discharge path for the gate would remove it.

In the first decode check, SIG was read at the PH1A edge itself and showed 5 to 6 mV from VCM in the SEL = 01 period. That was the bottom-plate charge injection passing through the capacitor before the mux settled it, not a wrong path, and the testbench now reads SIG 0.5 ns ahead of the edge.
