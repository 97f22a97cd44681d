Design review
=============

The plan of halsh was reviewed once before any design work, by reading the specification, the
locked limits and the plan and working concrete cases through them by hand. A second reading of
the plan added one case on the trim-step measurement, and a reading of the plan for the controller,
the model and the test mode added cases I1 and I5. After the first whole circuit, a review of its
netlists, benches and waveforms added cases Q1 to Q6. A review of the drawn core added D1 to D3,
and a review of the plan for the drawn macro, four channels and power-down added P1 to P5. Building
the four channels added C1 to C4, and a review of the drawn macro added M1 and M2. The table keeps each fault that held, the
fix that the design or its benches carry, and the test or run that covers it. Where the covering
part is not built yet, the case stands on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A controller clocked on the falling CLK edge changes SEL about 0.5 ns after CLK falls, while
       PH1A falls up to 3.5 ns after it. The eighth shorted sample then moves toward the reference,
       the code clamps and the trimmed offset reaches about 7 mV.
     - Blocks testmode_tt
     - The controller changes SEL on the rising CLK edge, so SEL is stable from 100 ns before CLK
       falls until PH1 has fallen. A group is the 8 samples held after its SEL change.
     - The testmode bench runs the controller's RTL through d_cosim with the whole transistor
       circuit and prints group_spread_mv, the widest spread of a group's 8 readings: at most
       0.0028 mV over its 2 samples at tt in the whole CI run at commit 7827290. The model counts
       every SEL change between 100 ns before a CLK fall and the PH1 fall, and the logic bench adds
       them to its failures. The planted fault ctrl_sel_on_falling_edge clocks SEL on the falling
       edge, and logic_bench must fail with it (68 failures on a patched copy).
   * - R2
     - The trim formula ignored the code in force during the reading. No code gives zero output, so
       a reading at code c0 holds (c0 - 15.5)·s, and the residual grows from s/2 to s.
     - Blocks offset_trimmed and testmode_tt
     - Every untrimmed reading uses TRIM = 16, and code = clamp(floor(c0 - M/s + 0.5), 0, 31) with
       offset = M - (c0 - 15.5)·s.
     - ``tests/test_trim.py``: known answers at c0 = 0 and c0 = 16 (code 13, residual -0.15 mV) and
       the sign flip (code 18); the offset bench at every corner.
   * - R3
     - The trim step was sized as I_unit/gm1, but one code moves one unit across, so
       s = 2·I_unit/(β·gm1). A 100 nA unit would give 1.25 mV, over the 0.8 mV limit.
     - Breaks the step requirement
     - I_unit = s·β·gm1/2, about 65 nA for s = 0.5 mV. Locked row trim_step.
     - The trim bench at every corner.
   * - R4
     - Mismatch is per device, so a pair differs by √2 more, and the sinks and loads add their own
       share. At 20 µm² the output σ is 3.3 to 4.4 mV and the ±7.75 mV range covers under 2.4 σ.
     - Blocks offset_trimmed
     - Input pair WL ≥ 40 µm², loads ≥ 60 µm², sinks ≥ 150 µm², for an output σ ≤ 1.8 mV.
     - The offset bench, which prints untrimmed_mv for 10 samples at each corner, and offset_trimmed.
   * - R5
     - The noise budget did not close at fast_hot. The excess factor is about 3.3, the frozen
       charge gives 2kT/(β·Cs), and the bcs corner shrinks Cs.
     - Blocks noise
     - Cs = 2.52 pF, a 1 pF differential output capacitor, and a noise bench that takes Cs at the
       corner's density and β from its own operating point.
     - ``tests/test_noise.py`` (Cs = 2 pF, Cp = 0.5 pF, 85 °C gives 78.6 µV); the noise bench at 85 °C
       at every corner.
   * - R6
     - The model budget left out the aperture delay. The transistors sample at the PH1A edge less
       the input RC, which is worth 1.04 mV rms a nanosecond at 469 kHz and 1 Vpp.
     - Blocks model_agreement
     - The aperture delay is a model parameter from a block run, and noise is off in the comparison.
     - The model bench takes the sample instant from six input ramps of both slopes at the same
       corner (6.39 ns before the CLK fall at tt, the PH1A fall less the input's RC lag) and reads
       rms_error_mv = 0.089 mV at tt in the whole CI run at commit 7827290.
       ``tests/test_model.py``: a 1 ns shift of a 469 kHz, 1 Vpp record reads 1.04 mV rms.
   * - R7
     - Short-channel NMOS switches are weak near VCM at slow_cold. A hold switch of several kΩ
       puts a pole near the hold loop's crossover.
     - Degrades pm_hold and settling
     - On-resistance budgets per switch at slow_cold, NMOS at L ≈ 0.5 µm, transmission gates of
       NMOS 10/0.5 and PMOS 20/0.3.
     - The stability and settle benches at slow_cold, and the switch-resistance run whose figures
       are in the README.
   * - R8
     - The CPU estimate was too low by 2.5 times, so the benches would pass the CI time.
     - Degrades CI time
     - The whole run is held within 90 CPU minutes: 3 held samples a state in the offset bench and
       short warm-ups.
     - The CPU seconds and time points of each bench in the README, from the first whole run.
   * - I1
     - With a two-flop synchroniser and SEL changed on rising CLK edges only, SEL follows a falling
       TEST two to three periods later, so a check that holds one period fails every controller
       built to R1.
     - Would fail a correct controller
     - RST_N low returns SEL to 00 within one period, and TEST falling within three.
     - The logic bench drops TEST in the middle of the +reference group and checks that SEL is 00
       within three periods, and holds RST_N low and checks SEL within one, on the RTL and on the
       gates that it synthesises.
   * - I5
     - The model bench refits its parameters on a faulty copy, so a planted circuit fault that the
       model's equation can represent (a changed gain, offset or β) is absorbed and catches nothing.
     - Would leave model_agreement untested
     - The planted fault lies outside the model's form. boost_plate_on_vss puts each boost
       capacitor's bottom plate on VSS, in the schematic and in the layout script, so the input
       switch's resistance follows the input level.
     - The fault entry boost_plate_on_vss in signoff/halsh.toml rebuilds the extracted cells and
       reruns model_agreement: 18.2 mV rms on a patched copy at tt, against 0.4 mV.
   * - T1
     - The trim-step bench printed (output at 31 - output at 0)/31, so one step above 0.8 mV could
       pass. A 16-unit group delivering 17 units with s = 0.5 mV makes a 1.0 mV step from code 15
       to 16, yet averages 0.52 mV.
     - Hides a trim_step failure
     - The bench holds codes 0, 1, 2, 4, 8 and 16, derives each group's weight, and prints the
       largest of the 31 adjacent steps as step_mv (the average is kept as mean_step_mv).
     - ``tests/test_trim.py``: a 17-unit top group reads a 1.0 mV step at code 15 to 16. The planted
       fault trim_msb_extra_unit adds that unit to the trim DAC, and trim_step must fail at every
       corner (0.97 mV against a mean step of 0.51 mV at tt).
   * - Q1
     - Linearity is worst slow and hot at the low supply, a corner the first sign-off did not hold.
       The folding nodes sat at 0.25 V, so at the lower swing edge (OUTN = 0.29 V) the boosted NMOS
       cascode had 44 mV across it, and the PMOS cascode had 82 mV at the upper edge. At slow_hot
       the hold loop's DC gain at the swing edges was 51.7 dB against 69.1 dB at mid-scale, and
       SFDR read 81.8 dB.
     - Hides a failure of sfdr and gain_error
     - Corner slow_hot in the lock. The cascode bias was rebalanced in halsh_bias (VBNC diode
       0.25/0.7 to 0.5/0.7, VBPC diode 0.5/0.5 to 0.7/0.5), which puts the folding nodes at 0.18 V
       and LOADP at 0.90 V at slow_hot. The edge gain is then 59.3 dB at slow_hot (68.7 dB at tt),
       SFDR 91.2 dB and gain error 0.055 % instead of 0.067 % at slow_hot (schematic core,
       ``signoff sim signoff/halsh.toml stability|sfdr|gain --corner slow_hot``).
     - The stability bench prints dc_edge_db (the worse of dc_edge_upper_db and dc_edge_lower_db)
       at every corner; every row is held at slow_hot in ``signoff run signoff/halsh.toml``. On the
       extracted core SFDR is 91.1 dB and the gain error 0.021 % at slow_hot.
   * - Q2
     - Each boost amplifier closes a local loop around its cascode, and its stability was not
       shown. A boost loop near its margin makes a slow doublet in the settling.
     - Unshown requirement
     - None needed: on the extracted core the worse boost loop has 58.0° (fast_hot) to 62.9° of
       margin (the whole run of ``signoff run signoff/halsh.toml`` whose figures are in the README).
     - The stability bench breaks each boost loop at its cascode gate (double injection at the
       hold operating point) and prints pm_boost_deg, the worse side, at every corner. The row
       pm_boost of signoff/halsh.toml holds it at 55° or more.
   * - Q3
     - The noise margin was thin (130 µV at fast_hot against 150 µV), and the OTA's hold-phase
       noise (about 108 µV) was larger than the sampled kT/C. Summing-node capacitance from the
       layout lowers β and raises both.
     - Threatens noise after extraction
     - The output capacitor was raised from 1 pF to 2 pF differential (two 1 pF halves), which
       uses part of the settling margin. The hold-phase noise at fast_hot fell from 108 µV to
       91 µV and the total from 130 µV to 119 µV (schematic core,
       ``signoff sim signoff/halsh.toml noise --corner fast_hot``).
     - The noise bench prints its five largest devices above 1 kHz (contributor lines and
       contributor_N_uv) at every corner. On the extracted core the total is 118.1 µV at fast_hot,
       21 % inside the limit (the whole run whose figures are in the README).
   * - Q4
     - The bootstrapped switch's MN7 sees up to 0.22 V over VDD drain to source at turn-off. The
       SG13G2 Process Specification, section 2.1, allows 1.65 V on the thin-oxide devices. Held to
       every terminal pair, the first layout read up to 2.08 V at fast_hot: the boosted gate of the
       main device, MN3 and MN8 against their bulk on the substrate, and MN7's drain on the boosted
       gate against the substrate.
     - Reliability
     - The main device, MN3, MN8 and MN7 sit in isolated p-wells over the deep n-well, each well on
       the device's own low-side node (IN, X, X and N1). The largest terminal pair is then 1.56 V at
       fast_hot (a select NAND's drain to source), 1.31 V at slow_cold, and the main device's
       on-resistance spread falls from 24 % to 1.1 % at slow_cold.
     - The block bench switches_stress prints max_device_v at every corner, held at 1.65 V by the row
       device_voltage of ``signoff run signoff/halsh_switches.toml``, on the extracted layout.
   * - Q5
     - Start-up was shown on a 100 ns supply ramp only, and a constant-gm core can stay at zero
       current on a slow ramp.
     - Start-up requirement at a limit
     - None needed: on a 1 ms ramp the core current reaches half its final value at a supply of
       0.41 to 0.51 V and is within 2 % before the ramp ends at every corner.
     - The block bench bias_ramp (``signoff sim benches/blocks/blocks.toml bias_ramp --corner C``
       for tt, slow_cold, slow_hot and fast_hot) prints time_us, 0 at every corner.
   * - Q6
     - A script of the project's own for LU.b and the wide-line spacing rules would repeat a check
       that signoff's drc makes with the kit's deck.
     - Would duplicate sign-off
     - No own script. The README lists it among the checks not written, with this reason.
     - The planted layout fault switches_no_substrate_ties leaves out the substrate ties of
       halsh_switches, and signoff's drc must report rule LU.b.
   * - D1
     - N1 of each bootstrapped switch floated above VDD in track, because MN10 is off and N1
       follows the boosted gate through the drain junction of MN7. In switches_tran at fast_hot N1
       of the N side reached 1.62 V, so MN10 saw 1.62 V from drain to source, 30 mV inside the
       process limit.
     - Degrades margin (device voltage)
     - MP11 (PMOS 0.5/0.13) from N1 to VDD on ENB makes N1 the output of an inverter with MN10, so
       N1 is driven to VDD in track. N1 of either switch now peaks at 1.43 V at fast_hot (1.32 V
       supply) in ``signoff sim benches/blocks/blocks.toml switches_tran --corner fast_hot``, and
       MN7 sees at most 1.20 V from drain to source.
     - switches_stress prints the worst pair at every corner, and the row device_voltage of
       ``signoff run signoff/halsh_switches.toml`` holds it at 1.65 V or less on the extracted
       layout: 1.565 V at fast_hot, now the SEL = 01 decode gate at every corner. ``make crossings``
       runs the same testbench at the five crossings (doc/crossings.md), where the largest pair is
       1.608 V at ff, 1.32 V and -20 °C.
   * - D2
     - Set-up on a fresh machine took more than two commands: ``make test`` ran the system Python,
       which may lack the packages in requirements.txt, and ``make signoff`` needed
       ``make extracted`` first.
     - Breaks the two-command set-up
     - Both targets create build/venv from requirements.txt when it is missing and run inside it,
       and ``make signoff`` draws the layouts and writes the extracted netlists first. The README's
       Getting started gives the two commands, and .ci/run calls them.
     - .ci/run on a clean clone with an empty HOME, which runs exactly ``make test`` and
       ``make signoff``.
   * - D3
     - ota_fold, ota_start and ota_tran still used an older stand-in for VBNC and VBPC (a cascode
       unit on an ideal 0.16 V) and a 1 pF differential load, and their figures in the notes
       predated the bias change.
     - Stale figures
     - The three testbenches now use the stand-in of ota_ac (an NMOS diode 0.5/0.7 and a PMOS diode
       0.7/0.5 at 2.5 µA) and the 2 pF differential output capacitor, and their figures in the
       OTA's notes were renewed.
     - The OTA's notes name the runs, ``signoff sim benches/blocks/blocks.toml BENCH --corner C`` for
       tt, slow_cold and fast_hot, the loop that ``make blocks`` runs.
   * - P1
     - The well of the main device MS sat on its own input. While the switch is off and SIG dips
       below the input, its drain junction on SIG is forward-biased: with the input stepped by 0.5 V
       in hold the input drew 17.7 nA at fast_hot and 14.4 nA at slow_hot. With four channels an
       off channel's junction would be forward-biased by up to 0.8 V when PH1 falls.
     - Breaks off_input_current, threatens crosstalk (four channels)
     - MS moves into the isolated well of MN3 and MN8 on X. MN1 holds X, and so the well, at VSS
       while the switch is off, and MN3 holds it at the input while the switch is on, so the body
       still follows the source. The input current in hold falls to 3.33 nA at fast_hot and
       0.061 nA at slow_hot (switches_stress on the extracted layout), and the held error at
       fast_hot in switches_tran from 1.02 to 0.47 mV.
     - switches_stress prints hold_input_na at every corner, and the switches' notes give the
       figures before and after. The scan bench shows the junctions of the off channels on the
       extracted macro in the whole CI run that the README names: off_input_current 0.055, 0.065 and 3.47 nA and
       crosstalk 0.00063, 0.00063 and 0.00042 mV at tt, slow_hot and fast_hot (limits 10 nA and 0.12 mV).
   * - P2
     - Under a layout fault a bench reaches only the nets labelled in the macro's top cell. The trim
       bench saves v(xdut.ph1a), and the model bench saves PH1A, PH1 and PH2, so a planted fault that
       patches a drawn block would void both runs, and a crash is no catch.
     - Breaks the faults check
     - PH1, PH1A and PH2 are labelled on their channel tracks in halsh_top's top cell. The bias
       core's RS is reached by its flat name xdut.xbias_rs, which signoff gives the same net on the
       macro's extraction. trim_msb_extra_unit now patches the trim DAC's layout script as well as
       its netlist, and both planted circuit faults rebuild with ``make extracted``.
     - The faults check of ``signoff run signoff/halsh.toml`` in CI, on the macro's extraction.
   * - P3
     - The whole run took 122 CPU minutes of ngspice with 289 MOS devices, and four channels and
       power-down bring about 430, over a 2-core CI's 120 minutes.
     - Degrades margin (CI time)
     - The budget is 180 CPU minutes of ngspice. The macro's extraction with its parallel fingers
       merged holds 257 MOS devices. The hold operating point's transient, which the
       stability, noise and model benches share, takes a 1 ns maximum step, because ngspice
       otherwise caps the step at a fiftieth of the 5 ns that it writes: the stability bench's CPU
       falls about 5.5 times and every printed figure stays within 0.002 dB and 0.0001°. Each offset
       run ends 10 ns after its last read instead of 100 ns, 3 to 4 % of its time points, with every
       printed figure unchanged. No lead-in period can go: the first settled read is at 2.95 µs at
       slow_cold, and the snapshot at 2.75 µs is not earlier than the start-up allows.
       With four channels the merged extraction holds 387 MOS devices, and the first whole run took
       214.8 CPU minutes on a machine that other runs shared. The offset, hold, gain, trim, droop,
       startup and scan benches now take steps of at most 5 ns, which halves their time points and
       moves no printed figure by more than 1 µV (at tt: hold 1.67491 against 1.67557 mV, trim step
       0.496079 against 0.49609 mV, scan error 0.6559 against 0.6549 mV, the offset bench's figures
       within 0.2 µV and the same codes). The scan bench runs its three passes in one deck with one
       power-up, at tt, slow_hot and fast_hot only. The settle, sfdr and model benches keep 1 ns steps.
     - The README's CPU table from each whole run: 171.9 CPU minutes with four channels, the
       planted faults' reruns included. The power-down bench is not built yet.
   * - P4
     - The three drawn cells in a row already spanned 322.8 x 127.2 µm, so the 0.06 mm² target
       was out of reach.
     - Degrades margin (area budget)
     - A two-dimensional floorplan: the switches, the array and the OTA in a row over a routing
       channel, the bias in a line below it with the clock generator over its left end and the trim
       DAC beside it, rings 4.5 µm wide, and a budget of 0.065 mm² with one channel.
     - The goal halsh_top.area_um2 of ``signoff run signoff/halsh_top.toml``: 64,943 µm² with one
       channel, and 76,800 µm² with four against a budget of 80,000 µm². The three earlier cells
       were not compacted.
   * - P5
     - A 2 % gradient across the trim groups could break the 0.8 mV step: +2 % on the 16-unit group
       and -2 % on the others give 1.62 units from code 15 to 16, 0.84 mV at slow_hot.
     - Degrades margin (trim step in silicon)
     - The 31 units stand in a 3 x 11 core with every group point-symmetric about the LSB unit in the
       centre, so every centroid lies on the centre. The script prints each group's centroid and
       second moments, and the carry error under four quadratic gradients that move the corner unit
       by 10 %: at most 0.065 unit, against 0.4.
     - ``make layout`` fails if the carry error reaches 0.4 unit. The printed figures stand in the
       trim DAC's notes.
   * - C1
     - With four channels the function row at tt rose from 0.90 to 1.67 mV on the extracted macro,
       while the schematic stayed at 0.51 mV. The bench compares each held value with the input at
       the pins at the PH1A fall, and at that instant the falling PH1A kicks the pins through the
       summing node, the capacitor and the closed switch, in the third period at tt by 0.26 mV
       differential with one channel and by 1.05 mV with four. SIG follows the pins within 0.03 mV up to 1 ns before the edge, and
       the charge on the capacitors at the read matches the one-channel macro within 0.07 mV, so the
       sample itself did not move. These figures come from a copy of the hold deck, cut to 3.6 µs and
       saving the summing nodes, SIG and the boosted gates, run by hand with ``signoff sim`` on the
       extractions of both macros.
     - Degrades margin (function, as measured)
     - None. The row's definition stays, and the kick is left in the figure.
     - function and function_tt on the extracted macro; the switches' notes.
   * - C2
     - Drawn with a Metal3 track for every net of a band and a Metal4 column for every side trunk,
       the four-channel switches stood 242 µm tall (20,308 µm²), because the channel decode's
       band held 37 nets, and the macro would have passed the 0.08 mm² budget.
     - Breaks the area budget
     - Nets that do not overlap along a band share a track, and side trunks whose bands lie two
       apart share a column: 15,053 µm², and 76,800 µm² for the macro. Shared tracks left short
       gate straps under the Metal2 area rule, so a short strap runs on past its track.
     - DRC and LVS of ``signoff run signoff/halsh_switches.toml`` and ``signoff/halsh_top.toml``; the
       goal halsh_top.area_um2.
   * - C3
     - A channel's NAND4 has three floating stack nodes, which SEL and CH edges pull below VSS while
       PH1 is low. On the schematic at fast_hot XMN1 of channel 2's gate reaches 1.630 V from drain
       to source when SEL steps from 00 to 01, 20 mV inside the 1.65 V limit.
     - Degrades margin (device voltage)
     - None needed on the drawn cell, where the worst pair is XMN1 of the SEL = 01 gate at 1.574 V.
       switches_stress puts breakpoints over every SEL and CH edge, because its default steps read
       the dip 25 mV low.
     - device_voltage of ``signoff run signoff/halsh_switches.toml`` at the four corners.
   * - C4
     - CHAN has no synchroniser and goes straight into CH with SCAN low. A CHAN changed near a CLK
       fall would move CH inside the window around the sample instant, and a change caught by the
       rising edge half-way could show a mix of old and new bits for one sample.
     - Degrades integration
     - CHAN must change in track after a rising CLK edge, which the README and the controller's
       notes state and the flow's constraints time as an input launched up to 2 ns after CLK
       rises.
     - The logic bench's CH window checks on the RTL and the gates, and the flow's slack rows.
   * - M2
     - The macro's LEF pins carried no DIRECTION or USE, so a placer or a timing tool took every pin
       as an inout of unknown use, and the controller's outputs could not be checked against the
       macro's inputs.
     - Degrades integration
     - Every port label of halsh_top's top cell carries its port class and use, which Magic writes
       into the LEF: supplies INOUT POWER and GROUND, analog inputs and outputs ANALOG, CLK a CLOCK
       input, SEL, CH and TRIM SIGNAL inputs.
     - tests/test_lef.py reads the LEF that ``make layout`` wrote in ``make test`` and fails on a pin
       without a direction or use; the lef check of ``signoff run signoff/halsh_top.toml``.
   * - M1
     - VCM and VCMI were decoupled by MOS gates, whose gate leakage put VCMI 0.18 % high at
       fast_hot on the bias block's own bench and on the schematic, and which would discharge both
       taps over a frame with the divider opened in power-down.
     - Degrades margin, and breaks the charge that power-down must keep
     - Eight cap_cmim units of 25.45 x 16.3 µm on each tap (about 5 pF) stand over the bias block's
       devices, top plate on the tap and the Metal5 bottom plate on VSS. The taps now settle later
       after the supply ramp (VCM within 2 mV 1.11 µs after it at slow_cold, against 0.014 µs), because
       the capacitors hold their whole charge to VSS. The divider switches of power-down are not
       built yet.
     - divider_ratio of ``signoff run signoff/halsh_bias.toml``, at most 0.1 % at the four corners:
       at most 0.00015 %. The start-up row of the whole circuit on the extracted macro.
