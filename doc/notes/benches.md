# Whole-circuit benches

## Design failures and fixes

- Operating point of the whole circuit. With every block in place the DC operating point failed on two of ten mismatch samples at tt, and on the hold-phase snapshot after a small edit of the bias. Dynamic and true gmin stepping and source stepping all failed, and the transient operating point ended in NaN in the bias core and the rhigh divider. A nodeset on the divider taps helped one deck and broke another. Every transient bench now starts from all nodes at 0 V (uic) with the supply ramped in 100 ns. The held values of the second period onward equal those of a run started from a converged operating point to within 1 uV, so the two warm-up periods were kept.
- Parameters in .nodeset. ngspice expands `{vdd/2}` with padding, and the .nodeset parser then stops with a syntax error. Nodesets were dropped with the change above.
- Start-up measurement. The bias current, taken as the voltage across the core resistor, kicks by about 2 % at every clock edge, so a continuous 2 % window never closed. The bench now averages the bias current over each clock period, and reads the output common mode 450 ns into each hold, where the ADC samples it.
- Loop probes. The double-injection probe joins the OTA's output devices to its output net through a 0 V source. With both nets tied to their transient voltages the two ties and the probe formed a loop of voltage sources, and the operating point was singular. The drive-side nets are now left to the probe.
- Supply in the small-signal decks. The power-up ramp is 0 V at DC, so the first ties fought a dead circuit with up to 65 mA. The small-signal decks now carry a steady supply of their own.
- Noise below a few kHz. In hold, .noise sees the summing nodes and CMFB plates as never reset, and integrates their leakage noise as 1/f squared. Integrated from 1 Hz this read 470 uV at tt and 85 C, almost all of it below 10 Hz, where the circuit resets those nodes every microsecond. A first fix integrated from 1 kHz and added the part below as flicker noise falling as 1/f from its density at 1 kHz. At fast_hot that density is itself mostly leakage, so the estimate read 158 uV against the 150 uV limit, with 86 uV of it below 1 kHz. The spectrum from 1 kHz to 100 kHz is now fitted as a/f² + b/f + c. The a/f² leakage term is taken out, the rest of the spectrum is integrated above 1 kHz, and the fitted flicker and white terms are integrated below it. The part below 1 kHz is then 22 uV at every corner, close to the 20 uV of the noise budget for flicker.
- Loop gain near DC. In hold the summing nodes have no DC path but the leakage of the off bottom-plate switches, so the feedback factor of the .ac loop falls from its capacitive value below a few tens of hertz (0.31 at 10 Hz against 0.81 from 300 Hz up at tt, extracted OTA and caps). The hold loop's DC gain read at 1 Hz was therefore 20 to 30 dB low, worst at 85 °C. The stability bench now takes the amplifier's gain at the lowest frequency as loop gain over feedback factor there, and multiplies it by the feedback factor at 10 kHz (halsh.loopgain.capacitive_dc_gain). dc_hold_db and dc_edge_db both use it. The noise bench takes β at 10 kHz for the same reason.
- Boost loops. Each gain-boost loop is broken at its cascode gate: the cascode's gate is moved to a net of its own and a 0 V probe joins it to the boost amplifier's output, with a current injected into the gate side. The hold loop stays closed, so the margin is that of the boost loop in place.
