Design review
=============

The plan of halsh was reviewed once before any design work, by reading the specification, the
locked limits and the plan and working concrete cases through them by hand. A second reading of
the plan added one case on the trim-step measurement. The table keeps each fault that held, the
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
     - Not built yet: the testmode bench (group_spread_mv) and the model's SEL assertion come with
       the controller and the model.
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
     - The trim bench at tt, slow_cold and fast_hot.
   * - R4
     - Mismatch is per device, so a pair differs by √2 more, and the sinks and loads add their own
       share. At 20 µm² the output σ is 3.3 to 4.4 mV and the ±7.75 mV range covers under 2.4 σ.
     - Blocks offset_trimmed
     - Input pair WL ≥ 40 µm², loads ≥ 60 µm², sinks ≥ 150 µm², for an output σ ≤ 1.8 mV.
     - The offset bench, which prints untrimmed_mv for 10 samples at 3 corners, and offset_trimmed.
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
     - Not built yet: comes with the model.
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
