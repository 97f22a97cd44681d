# Test mode bench

## Design

The testmode bench (benches/testmode.py) runs the production test sequence on the whole transistor circuit, with the drawn cells taken from their extracted layouts through $SIGNOFF_NETLIST. The controller acts during the run: its RTL (rtl/halsh_ctrl.sv) is compiled by the bench with `iverilog -g2012` into the run folder and runs in Icarus through the d_cosim code model (simulation="ivlng"). The wrapper benches/testmode/halsh_ctrl_cosim.sv gives the controller scalar ports and a 1 ps timescale. ivlng advances Icarus in whole time units, so a 1 ns unit would round every CLK edge to the nanosecond.

You run it at its row's corner and mismatch samples with `signoff sim signoff/halsh.toml testmode --corner tt --samples 2 -j 2 --out build/signoff/NAME`. Each sample takes about 4 CPU minutes, and the run folder of each keeps its decks, logs, raw files and the compiled controller.

The CLK pin node (after the bench clock's 50 Ω) enters the controller through an adc_bridge. SEL1, SEL0 and BUSY leave it through dac_bridges, each followed by a series resistor into the SEL1 and SEL0 pins (BUSY into 5 fF, observed only). The settings model an sg13g2_dfrbp_1 flip-flop at typ, from sg13g2_stdcell_typ_1p20V_25C with a 0.1 ns clock slew:

| Element | Setting | Source |
|---|---|---|
| adc_bridge (CLK, RST_N, TEST) | threshold VDD/2, delays 1 ps | the Liberty's 50 % input threshold; the flip-flop's whole delay is placed in d_cosim |
| d_cosim | delay 0.2 ns | CLK to Q at the smallest load is 0.23 ns rising and 0.21 ns falling, less half the output ramp |
| dac_bridge | t_rise 33 ps, t_fall 27 ps | intrinsic 20 to 80 % transitions of Q (20 ps, 16 ps) taken to 0 to 100 % |
| series resistor | 2.5 kΩ | output resistance from the growth of Q's transition with load (2.9 kΩ rising, 2.1 kΩ falling) |

The simulated SEL pins cross VDD/2 between 0.26 and 0.33 ns after CLK rises.

When d_cosim cannot load ivlng or the compiled controller, ngspice prints a message without the word error and exits with 0. The bench looks for those messages in the log and stops with an error.

ngspice lowers the transient truncation tolerance (trtol) of the whole circuit from 7 to 1 as soon as an XSPICE device is present. The bench sets `xtrtol=7`, so the analog circuit sees the same time-step control as in every other bench.

## Stimulus

Every transient starts from power-up with uic. The first run holds these levels:

| Signal | Drive |
|---|---|
| VDD | ramp to the corner supply in 100 ns |
| CLK | 1 MHz bench clock, 1 ns edges through 50 Ω |
| INP, INN | VDD/2 through 2 kΩ each |
| REFP, REFN | VDD/2 ± 0.2 V through 1 kΩ each |
| TRIM4 to TRIM0 | code 16 through 1 kΩ each |
| RST_N | low until 1.25 us, then high |
| TEST | low until 1.75 us, then high |

TEST passes the controller's two-flop synchroniser, so SEL goes to 01 on the CLK rise at 4 us, to 10 at 12 us, to 11 at 20 us and back to 00 at 28 us. The run stops at 28.1 us, after BUSY has fallen.

## Groups and trim

The groups are found in the simulated SEL waveforms by halsh.testmode.groups, not from the planned timing. Edges of SEL1 and SEL0 within 20 ns of each other make one change, and the new state is read 20 ns after it. The changes must run 01, 10, 11, 00 exactly once, with SEL at 00 before them. A group is the 8 CLK falls after its change, and the next change must come after the 8th fall and before the 9th. No change may lie within 100 ns before or 20 ns after any CLK fall. BUSY must be high at all 24 falls and low once SEL is back at 00. Any violation stops the bench with an error.

The held differential output is read 450 ns after each CLK fall. The three groups go to halsh.trim.trim with the 0.4 V reference and c0 = 16, which returns the offset, gain and code. A second run then holds SEL at 01 through the same 2.5 kΩ drive with TRIM at the code, and the shorted output is read at the 3 CLK falls after 2 lead-in periods.

| Figure | Meaning |
|---|---|
| trimmed_offset_mv | absolute mean of the 3 shorted readings at the trimmed code |
| group_spread_mv | largest max − min of the 8 readings within any group |
| offset_mv | absolute untrimmed offset from the trim procedure |
| gain | (mean(+) − mean(−)) / 0.8 V |
| code | trim code |

## Results

Run folder build/signoff/testmode_helper3, tt, 2 mismatch samples (`signoff sim signoff/halsh.toml testmode --corner tt --samples 2 -j 2`):

| Figure | Sample 1 | Sample 2 |
|---|---|---|
| trimmed_offset_mv | 0.2005 | 0.0303 |
| group_spread_mv | 0.0028 | 0.0002 |
| offset_mv | 0.450 | 0.683 |
| gain | 0.99964 | 0.99964 |
| code | 16 | 14 |
| sequence run, CPU seconds and time points | 193.0, 40721 | 192.1, 40732 |
| trimmed run, CPU seconds and time points | 32.3, 7254 | 34.8, 7280 |

Both samples ran side by side in 3 min 55 s of wall time. The testmode_tt row (at most 1.0 mV) is met.

The widest group in both samples is +reference. In sample 1 its first reading after the change from 01 is 2.7 uV below the last, the second 0.4 uV, and the fourth to eighth agree to 0.1 uV. The shorted and −reference groups spread by 0.1 and 0.2 uV.

The first +reference reading carries the settling of VCMI, which the bottom-plate switches disturb at every track. A run of the same sample to 21 us with VCM, VCMI, the reference and the summing nodes probed gives these levels:

| Period | Held output (mV) | VCMI at the sample instant (mV) |
|---|---|---|
| last shorted | −0.2003 | 307.615 |
| first +reference | 399.6586 | 308.425 |
| second +reference | 399.6609 | 307.824 |
| third +reference | 399.6612 | 307.716 |
| from the fifth +reference on | 399.6613 | 307.693 |
| first −reference | −400.0545 | 307.715 |

At the first +reference track, the capacitors' input plates step by about ±0.2 V from the shorted output levels to REFP and REFN. This happens in no later +reference period, because the plates then leave an output that already holds about the same voltage. The charge that the bottom-plate switches return to VCMI does not cancel between the two halves, so VCMI is kicked 2.2 mV higher than at other tracks (a 311.3 mV peak against 309.1 mV). VCMI comes from the rhigh divider, which recovers over several hundred nanoseconds, so it is still 0.73 mV high at the sample instant. The error falls by about a factor of 5 each period, and the held output follows it at about 0.4 %. The first −reference track kicks VCMI both up and down, so it is 0.02 mV high at the sample instant, and that group stays within 0.2 uV. The effect is 30 times below the 0.1 mV that a noiseless transient is allowed, and the trim uses the group means, so no change to the design was made.

## Design failures and fixes

The first whole CI run, in a fresh clone under a folder whose name held capitals, gave no testmode figure. ngspice lowercases the text of a deck, the d_cosim model's sim_args included, so the absolute path of the compiled controller named a folder that did not exist, and ivlng could not open it. The deck now names the compiled controller by its file name alone, because ngspice runs in the run's own folder, where the bench writes it.
