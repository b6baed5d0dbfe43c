Design review
=============

The plan of Honsar was reviewed before any circuit was designed. The reviewers had only the specification and the plan, worked concrete cases through it by hand and with short behavioural models, and reported only faults that they could show with a failing case. A second reading of the plan later added three cases (S1 to S3). The plan was fixed where a case held, and no limit of the specification was eased.

The table gives each case, its severity, what was done about it, and the test or run that covers it now. A run named here is a bench of ``signoff/honsar.toml``. Its figures are in the CI run's report, ``build/signoff/honsar/report.json``, and the README quotes the ones that matter.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - The top-plate parasitic Cp is 30 fF to 60 fF a side. With a two-unit dummy the DAC is attenuated by 0.6% to 0.85%, which is 3 LSB at 0.79 V and clips a full-scale sine.
     - high
     - No dummy. The unit is sized so that 2·Cu is near Cp, and Cp takes the dummy's place. The first cut keeps a 3.8 um unit (22.3 fF), while ``dac_step`` reads Cp as 2.8 units at tt, so the bit-8 step is 0.075% short at tt and 0.14% at fast_hot. The row stays listed until Cu is set from that Cp.
     - Rows ``dac_gain_error_low`` and ``dac_gain_error_high`` of ``dac_step`` at every corner; ``adc_dc`` at every corner, with inputs at ±0.79 V; ``adc_run`` at tt.
   * - R2
     - A short transmission gate is below threshold at 0.45 V at slow_cold, and one large enough to conduct leaks several LSB over the hold at fast_hot.
     - high
     - T-switch of two gates with 0.3 um channels. The inner gate opens first, and the middle node is held at vcm during hold.
     - Rows ``switch_on_resistance`` (slow_cold) and ``switch_hold_error`` (fast_hot) of the ``switch`` bench.
   * - R3
     - Long NMOS loads put the preamplifier outputs near 0.4 V, where a short StrongARM pair is nearly off.
     - high
     - Loads at an overdrive near 0.3 V, and a StrongARM pair with L = 1 um.
     - Rows ``preamp_common_mode_low``, ``preamp_common_mode_high`` and ``latch_overdrive`` of ``preamp_op`` at every corner; ``latch_resolve`` of ``latch_speed``; ``resolve_time`` of ``comparator_speed``.
   * - R4
     - The preamplifier gain is 2.1 to 2.5, so the latch term grows and the offset and noise limits are at risk.
     - high
     - Loads sized for a gain near 3 at their real current, including the trim current. Measured 3.0 to 3.2 on the schematic.
     - Row ``preamp_gain`` at code 15; ``comparator_offset`` with 40 samples; ``comparator_noise`` at every corner. The gain at codes 0 and 31 at fast_hot is not measured yet and is listed.
   * - R5
     - A short input pair leaves the PMOS tail about 0.11 V at slow_cold, so it leaves saturation.
     - medium
     - Input pair L = 0.3 um. The plan's tail Vdsat of 70 mV is below what the kit's model gives for any PMOS (its saturation voltage does not fall below about 4 kT/q), so the row holds the tail's Vsd less the model's saturation voltage to 50 mV instead.
     - Row ``preamp_tail_headroom`` at every corner. The tail current over a supply sweep is not measured yet and is listed.
   * - R6
     - The SNDR budget left out clipping of the last half LSB and used typical noise.
     - medium
     - R1 removes the gain term; the budget is stated at fast_hot.
     - The ``model`` bench, which is not built yet and is listed.
   * - R7
     - The trim DAC has no zero code, so at a fixed code one polarity of the ±0.9 mV speed test sees little input.
     - medium
     - ``comparator_speed`` finds the trip point with a staircase first and applies ±0.9 mV about it, at codes 15 and 16.
     - Row ``resolve_time`` at every corner.
   * - R8
     - The comparator netlist is near 85 devices and the trim search needs several trials, so mismatch runs cost five times the first estimate.
     - medium
     - Staircase of ±10 mV in 0.25 mV steps; trim trials of 16 decisions in one ngspice session driven through its pipe mode; planted faults aimed at single-run rows.
     - The CI run's own time, printed by ``.ci/run``; each bench's run folder keeps its log.
   * - S1
     - A binary search on the comparator's sign stops at the last code before the flip and can leave up to a whole step, more than 1 mV where the step is largest.
     - high
     - After the search the procedure compares the counts at the two codes around the flip and keeps the one nearer one half. Counts are made noisy by seeded trrandom sized from ``.noise``.
     - ``tests/test_trim.py`` (the 1.75 mV case at a 1.19 mV step); the ``trim`` bench with 40 samples at slow_cold, and row ``trim_residual_nominal`` without mismatch at every corner. Runs at 27 C and 85 C with mismatch are not built yet and are listed.
   * - S2
     - A DC bench that holds each input over repeated conversions passes with a switch too slow for 200 kS/s, because nothing has to be acquired.
     - high
     - ``adc_dc`` converts its eight inputs in consecutive 200 kS/s conversions, changing the input as tracking starts, with large and near-zero inputs of opposite sign alternating, and scores every conversion.
     - ``adc_dc`` at every corner.
   * - S3
     - Rows that bind the extracted comparator sit in a configuration that judges schematics.
     - high
     - The comparator gets a configuration of kind analog once it is drawn. It needs its own locked limits file, so the three rows stay listed in ``signoff/pending`` until the layout, DRC, LVS and extraction pass there.
     - Listed in ``signoff/pending``.
