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

The main device is an NMOS 8/0.13. While the switch is off, a 0.43 pF cap_cmim (17 x 17 um) is charged to VDD between Y and X. When it turns on, MP4 places the capacitor between the input and the gate, so Vgs stays at 90 to 93 % of VDD over the input range. Every device sees at most VDD between its terminals in steady state. MN7 protects MN10 from the boosted gate, and the wells of MP2 and MP4 sit on Y. The bottom plate X is released a few hundred picoseconds after the gate starts to rise (ENINX from a NAND of ENIN with its delayed copy), otherwise charging the gate pulls X below VSS.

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

## Problems met

The first bootstrap drove the boost capacitor's bottom plate to -0.3 V at turn-on. X floats between the release of MN1 and the turn-on of MN3, and charging the switch gate from the capacitor pulls both plates down. MP5 and MN9 then saw 1.56 V at 1.2 V. MN1 is now driven by ENINX, which keeps X grounded until the gate has risen, and the excess is below 0.1 V.

At turn-off, MN10 pulled N1 down faster than the boosted gate could follow, so MN7 saw 1.53 V from drain to source at tt. A wide MN7 (4 um) over a narrow MN10 (0.5 um) brought this to 1.32 V at tt and 1.30 V at slow_cold. The residual is set by the input level plus a threshold while the gate is still boosted, and only a different discharge path for the gate would remove it.

In the first decode check, SIG was read at the PH1A edge itself and showed 5 to 6 mV from VCM in the SEL = 01 period. That was the bottom-plate charge injection passing through the capacitor before the mux settled it, not a wrong path, and the testbench now reads SIG 0.5 ns ahead of the edge.
