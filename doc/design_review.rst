Design review
=============

The plan of Honsar was reviewed before any circuit was designed. The reviewers had only the specification and the plan, worked concrete cases through it by hand and with short behavioural models, and reported only faults that they could show with a failing case. A second reading of the plan later added three cases (S1 to S3). The first cut was then read as a review of its own (L1 to L5, M1 to M3), and the plan as changed by those repairs was reviewed once more by one reviewer who had only the specification and the changed plan (N1 to N5). The signed-off converter was reviewed in turn, with the plan for drawing the rest of the macro (Q1 to Q4, P1). The plan was fixed where a case held, and no limit of the specification was eased.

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
     - No dummy. The unit is sized so that 2·Cu is near Cp, and Cp takes the dummy's place. See L3 for the unit now used.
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
     - Rows ``preamp_common_mode_low``, ``preamp_common_mode_high`` and ``latch_overdrive`` of ``preamp_op`` at every corner, and at the crossings of ``make crossings``, where the loads were widened to 1.3 um to keep the common mode in its window at ss, 1.08 V, 85 C; ``latch_resolve`` of ``latch_speed``; ``resolve_time`` of ``comparator_speed``.
   * - R4
     - The preamplifier gain is 2.1 to 2.5, so the latch term grows and the offset and noise limits are at risk.
     - high
     - Loads sized for a gain near 3 at their real current, including the trim current. Measured 3.0 to 3.2 on the schematic.
     - Rows ``preamp_gain`` at code 15 and ``preamp_gain_trim_ends`` at codes 0 and 31 (L5); ``comparator_offset`` with 40 samples; ``comparator_noise`` at every corner.
   * - R5
     - A short input pair leaves the PMOS tail about 0.11 V at slow_cold, so it leaves saturation.
     - medium
     - Input pair L = 0.3 um. The plan's tail Vdsat of 70 mV is below what the kit's model gives for any PMOS (its saturation voltage does not fall below about 4 kT/q), so the row holds the tail's Vsd less the model's saturation voltage to 50 mV instead.
     - Rows ``preamp_tail_headroom`` and ``preamp_tail_supply`` (L5) at every corner.
   * - R6
     - The SNDR budget left out clipping of the last half LSB and used typical noise.
     - medium
     - R1 removes the gain term. The ``model`` bench prints the budget's terms at every corner beside the SNDR of its record: quantization, noise, clipping of the last half LSB, mismatch, kT/C, and the tracking and held-error terms that N1 added.
     - Rows ``sndr`` and ``dnl`` of the ``model`` bench at every corner; ``tests/test_model.py`` (ideal converter within 0.1 dB of 61.96 dB, clipping term).
   * - R7
     - The trim DAC has no zero code, so at a fixed code one polarity of the ±0.9 mV speed test sees little input.
     - medium
     - ``comparator_speed`` finds the trip point with a staircase first and applies ±0.9 mV about it, at codes 15 and 16.
     - Row ``resolve_time`` at every corner.
   * - R8
     - The comparator netlist is near 85 devices and the trim search needs several trials, so mismatch runs cost five times the first estimate.
     - medium
     - One staircase a sample from -10 mV to +10 mV, in 0.5 mV steps within 5 mV and 1 mV steps beyond; trim trials of 16 decisions in one ngspice session driven through its pipe mode, and the residual read by one staircase about the trim's own estimate; planted faults aimed at single-run rows; long records in the model.
     - The CI run's own time, printed by ``.ci/run``; each bench's run folder keeps its log.
   * - S1
     - A binary search on the comparator's sign stops at the last code before the flip and can leave up to a whole step, more than 1 mV where the step is largest.
     - high
     - After the search the procedure compares the counts at the two codes around the flip and keeps the one nearer one half. Counts are made noisy by seeded trrandom sized from ``.noise``.
     - ``tests/test_trim.py`` (the 1.75 mV case at a 1.19 mV step); the ``trim`` bench with 40 samples at slow_cold, and row ``trim_residual_nominal`` without mismatch at every corner. Runs of 40 mismatch samples at 27 C and 85 C are the make target ``trim-temperatures``, outside CI, recorded in ``doc/trim_temperatures.md``: 40 of 40 within 1 mV at tt, 37 of 40 at fast_hot, which stays listed.
   * - S2
     - A DC bench that holds each input over repeated conversions passes with a switch too slow for 200 kS/s, because nothing has to be acquired.
     - high
     - ``adc_dc`` converts its eight inputs in consecutive 200 kS/s conversions, changing the input as tracking starts, with large and near-zero inputs of opposite sign alternating, and scores every conversion.
     - ``adc_dc`` at every corner.
   * - S3
     - Rows that bind the extracted comparator sit in a configuration that judges schematics.
     - high
     - The drawn comparator has its own configuration of kind analog, ``signoff/honsar_comparator.toml``, with its locked limits. In ``signoff/honsar.toml`` it replaces its four cells and carries its layout, so ``offset_sigma``, ``trim_residual`` and ``resolve_time`` run on its extracted netlist.
     - ``signoff run`` on both configurations in CI: DRC, LVS and extraction of the comparator, and ``resolve_time`` at three corners on its extracted netlist.
   * - L1
     - The clocked trip moved 0.1 mV between trim codes 15 and 16 at tt against 1.05 mV at DC, and codes 15 and 16 tripped in reverse order at fast_hot. A probe at tt confirmed the cause: when the StrongARM pulls the preamplifier outputs down by 45 mV, the 1-unit group node falls 36 mV and the 16-unit one 10 mV, so each group dumps a charge set by its fixed capacitance, not its current.
     - high
     - The trim DAC is 31 identical unit cells, each a unit source with its own pair of steering switches, typed out by ``scripts/make_trimdac.py``. Every charge of the trim DAC then scales with its current. The carry ratios read 1.00 at all three carries at every corner on the schematic, and 1.00 to 1.12 on the extracted comparator, against 0.12 to 0.78, and -0.23 at fast_hot, before.
     - Rows ``trim_carry_low`` and ``trim_carry_high`` of ``trim_codes`` at every corner; ``tests/test_trimdac_generator.py``.
   * - L2
     - ``comparator_noise`` integrated only the preamplifier and trim DAC, leaving out the StrongARM's own noise.
     - high
     - The bench reads the integration time and the gate common mode of the StrongARM from a transient, runs ``.noise`` on a copy of its input pair and tail at that bias, integrates it over the integration time, refers it through the preamplifier gain and adds it in quadrature. It prints both terms and says that the figure is an estimate from ``.noise``. The cross-coupled pairs are left out, so the latch term is a lower bound. The row is judged on the comparator's schematic with its estimated wire loads, as the specification gives it, and the extracted comparator's figure is printed beside it; the extracted one is lower, because the drawn preamplifier outputs carry more capacitance, which narrows the noise band.
     - Row ``comparator_noise`` at every corner; ``tests/test_comparator_noise.py``.
   * - L3
     - The bit-8 step was 0.138% short at fast_hot, because Cp read 3.4 units of the first 22.3 fF unit there against 2.8 at tt.
     - medium
     - The unit is a 5.0 um cap_cmim (about 38.3 fF), so 2·Cu sits near the middle of Cp over the corners. The drivers grew with it. ``dac_step`` reads -0.032%, +0.0075% and +0.031% at fast_hot, tt and slow_cold, and ``dac_settling`` stays under 39 ns.
     - Rows ``dac_gain_error_low`` and ``dac_gain_error_high`` of ``dac_step`` at every corner.
   * - L4
     - The switch bench's operating point needed gmin stepping at slow_cold, and could fall back to a transient one, so the held top plate started from an undefined charge.
     - low
     - A ``.nodeset`` puts the top plate and middle node at the input level, which each run sets with ``alterparam`` and ``reset``. The slow_cold log shows no stepping.
     - The ``switch`` bench's run log at every corner.
   * - L5
     - R4 (gain at trim codes 0 and 31) and R5 (tail current over the supply range) had no run.
     - medium
     - Rows of the project's own in ``preamp_op``.
     - Rows ``preamp_gain_trim_ends`` and ``preamp_tail_supply`` at every corner.
   * - M1
     - The T-switch's on-resistance peaked near mid-rail at slow_cold, so a tracked full-scale 10 kHz sine showed 0.867 mV rms of harmonics there.
     - high
     - Both PMOS wells on the middle node, which removes their body effect; the outer gate widened to 45 um and 42 um, where it costs nothing in hold; the inner gate at 4 um and 16 um, set by the hold error at fast_hot. Harmonics now 0.237 mV at slow_cold, 0.021 mV at tt and 0.014 mV at fast_hot (schematic switches, first-cut comparator schematic attached).
     - Row ``tracking_harmonics`` of ``tracking`` at every corner; the planted fault ``tests/faults/tgate_inner_well_on_supply.patch``, which it catches.
   * - M2
     - The model's rows run without mismatch, so a mismatch draw inside the model bench would be empty.
     - medium
     - The ``model`` bench reads the unit's mismatch coefficient (1 %·um) from the kit's cap_cmim mismatch model file, prints the unit's sigma (0.2 % for the 5.0 um unit), and draws each DAC half from it with a fixed seed.
     - ``model`` bench at every corner (its figure ``unit_mismatch_pct``); ``tests/test_model.py``, which reads the coefficient from a library file of the kit's form and fails where the library is missing or its mismatch is garbled.
   * - M3
     - Once the comparator is drawn, both configurations simulate its extracted netlist, so a fault planted in one of its xschem cells moves no figure.
     - medium
     - The circuit fault aims at the T-switch, which stays schematic, and the layout fault at the comparator's layout script.
     - ``[[fault]]`` entries: ``tgate_inner_well_on_supply.patch`` fails ``tracking_harmonics``; ``tgate_outer_nmos_width.patch`` narrows the T-switch's outer NMOS and fails the model's ``sndr`` through the on-resistance that the model takes from the switch; ``latch_input_width.patch`` fails the comparator's LVS.
   * - N1
     - A hand model with textbook thresholds gave 0.5 mV to 3.6 mV of tracking harmonics at slow_cold for the changed T-switch, and noted that the SNDR budget has no term for tracking distortion or droop.
     - high
     - Checked on the transistors instead of a threshold guess: ``tracking`` reads 0.237 mV at slow_cold. The tracking and droop terms go into the model's SNDR budget, stated at slow_cold as well as fast_hot.
     - Row ``tracking_harmonics`` at every corner; the model's ``sndr`` at every corner, whose budget prints the tracking and held-error terms; row ``model_tracking`` at slow_cold, which holds the model's tracking harmonics to within 20% of a transistor run of both switches.
   * - N2
     - With R_on at the old 7 kohm target and the larger DAC, tracking would have only 5.3 time constants.
     - medium
     - The switch now reads 2.03 kohm at slow_cold, which gives about 16 time constants with the 500 ohm source. ``adc_dc`` converts right after each change of its input, large and near-zero inputs of opposite sign alternating (S2).
     - Row ``switch_on_resistance``; ``adc_dc`` at every corner.
   * - N3
     - In hold, a PMOS well on the middle node (vcm) is forward biased toward a top plate at 0.9 V, and no bench measured the droop at full scale.
     - high
     - Measured rather than estimated: at fast_hot the top plate at 0.9 V droops 0.8 mV over 3 us and the one at 0 V 1.5 mV, and over the one clock period before the first DAC move 0.113 LSB. Well switches were not needed.
     - Row ``switch_full_scale_droop`` of ``switch`` at every corner; ``switch_hold_error`` for the converted range.
   * - N4
     - The device count of the comparator grew to about 130 with the trim DAC's unit cells, so the mismatch runs cost more than the plan's estimate.
     - low
     - Each comparator bench was timed on the extracted netlist before CI (see the README's table of benches).
     - The CI run's own time, printed by ``.ci/run``.
   * - N5
     - The changed plan gave Cp as 65 fF to 80 fF, while 2.33 units of 38.3 fF is 89 fF.
     - low
     - The figures in units are the measured ones; Cp is 64 fF to 89 fF.
     - ``dac_step`` at every corner.

   * - Q1
     - signoff's table of ``honsar.toml`` labelled ``offset_sigma``, ``trim_residual`` and ``resolve_time`` "met on the schematic", because their benches also simulate the clock buffer (the offset deck every cell), which was still schematic, while the README called them extracted.
     - high
     - Every leaf cell of the analog macro is drawn (DAC half, T-switch, divider, clock buffer), each with its layout key in ``honsar.toml`` and a configuration of its own. The DAC half is simulated from the project's own extraction, Magic's less the share of TopMetal1 over its MIMs that the MIMs' electrodes shield on the chip (``doc/notes/dac_own_extraction.md``). The docs take each figure's view from signoff's own table. Drawing the DAC raised the top-plate parasitic to 6 to 7.6 units against the 2 that its gain needs, so the DAC gain rows and the largest code error of ``adc_run`` are listed in ``signoff/pending`` with that analysis.
     - signoff's table ``build/signoff/honsar/spec/table.md`` in the CI run of commit 926a9dc, which labels no row "on the schematic" and gives every value the configured netlists, extracted for every cell; ``signoff/honsar_cdac_half.toml``, ``honsar_tgate.toml``, ``honsar_vcm.toml`` and ``honsar_clkbuf.toml``, each ending in SIGNOFF PASS there.
   * - Q2
     - A run of 64 consecutive conversions at tt stopped after 41 with "Timestep too small" at a rising edge of the bench clock, and the converter decks had no fallback.
     - high
     - Not confirmed for the converter. ``clock_edges`` did stop on a pulse breakpoint a rounding error (1.6e-20 s) ahead of its time point, and takes a smooth clock there. The converter's final step of 1.25e-20 s is delmin over 8, the end of ngspice's cuts after a step whose Newton iteration fails at every size. The tt stop of the long record is deterministic: the same point and the same 172,303 accepted points with KLU, with 100 Newton iterations a step and with minbreak 1e-13, so it is neither the solver, the iteration limit nor a breakpoint within 0.1 ps; a smooth clock stops ``adc_run`` elsewhere where the logic's delay is 10 ns. Which device fails at that edge was not found; ngspice names none. The converter runs (``adc_run``, the long record, the held inputs of ``adc_dc``) now repeat a stopped analysis once in a new ngspice with steps of at most 2 ns, announce it and keep the first log; the in-deck repeat of the first fix could never run, because the co-simulated logic can't start twice in one ngspice and the operating point fails at reltol 1e-4. A second stop fails the run, and signoff still fails a run that printed the first.
     - ``make long-record``, recorded in ``doc/long_record.md`` with its codes; ``tests/test_converter_bench.py`` (clean run, repeat and second stop); ``clock_edges`` at every corner in ``signoff/honsar_clkbuf.toml``; ``doc/notes/clock_edge_timestep.md`` and ``doc/notes/cosim_repeat_in_deck.md``.
   * - Q3
     - The trim bench sized its seeded decision noise from the preamplifier's ``.noise`` alone (0.149 mV at slow_cold, 0.178 mV at fast_hot), below the comparator's estimate with the latch.
     - medium
     - The counts carry the model's estimate, preamplifier and StrongARM pair in quadrature (0.161 mV at slow_cold, 0.179 mV at tt, 0.200 mV at fast_hot, extracted). The ties that made the misses at 85 C stay: 35 of 40 samples within 1 mV at fast_hot, every miss a tie of none and all, so the tie break of the on-chip trim is still needed.
     - ``trim`` at every corner in CI (its log prints both terms); ``make trim-temperatures``, recorded in ``doc/trim_temperatures.md`` (run of commit a88ee65).
   * - Q4
     - ``honsar/block_runs.py`` imported the comparator noise terms from ``benches/comparator_noise.py``.
     - low
     - The terms live in ``honsar/comparator_noise.py``; the bench and the model's block runs import them from there.
     - ``tests/test_package_imports.py``, which fails where any module of ``honsar/`` imports one of ``benches/``; ``tests/test_comparator_noise.py``.
   * - P1
     - Clean-clone runs took 195 to 219 CPU-minutes on one machine, and the drawn cells add four configurations, their extractions and slower converter runs.
     - high
     - ``make test`` runs the six configurations side by side, and ``.ci/run`` samples the CPU time of every bench and check from ``/proc`` and prints it as a table. No sample, corner or row was dropped, and the trim bench was not cut: its counts now carry the latch's noise term as well (Q3), and the whole still fits with room to spare. The flow of the SAR logic had to be kept from inheriting the side-by-side ``make -j`` (``doc/notes/flow_make_flags.md``).
     - ``.ci/run``, which prints its wall and CPU time and the table; the CI run of commit 926a9dc took 19 min 30 s and 136.0 CPU-minutes on 8 cores, of which the trim bench 56 and ``adc_dc`` 18, and that of commit 91734dc 21 min 26 s and 135.6 CPU-minutes; the README's bench table gives each bench's share.

Review of the drawn converter and of the gain units
---------------------------------------------------

The drawn converter was read as a review of its own, and the plan's section on the DAC's range was reviewed by one reviewer who had only the specification and the changed plan. Its cases S1 and S2 are not the S1 to S3 of the first plan above. The gain code was built from them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - Since the DAC was drawn, its top-plate parasitic reads 6.0 to 7.6 units against the 2 that a binary DAC without a dummy needs, so every step is 0.39% to 0.55% short, ``function_typical`` read 2.34 LSB, ``sndr`` 56.05 dB at fast_hot, and the fault on the T-switch's outer NMOS no longer counted.
     - high
     - Gain units: bits 0 to 3 of each side's half a follow the input pin while their ``track`` line is high, so they hold no input charge, and the static gain code ``gain[3:0]`` takes 0 to 15 units out of the sampled capacitance. ``dac_step`` reads the gain as the input sees it, and every converter bench finds the code at its own corner from the gain at codes 0 and 15 before it converts. The order of the switch-off (inner gate, then gain gate, then driver) is shown in ``doc/notes/gain_unit_timing.md``, on the schematic and on the extracted half.
     - Rows ``dac_gain_error_low`` and ``dac_gain_error_high`` of ``dac_step`` (-0.003% to +0.017%), ``function_typical`` of ``adc_run`` (0.70 LSB), ``dc_accuracy`` of ``adc_dc`` (1 LSB) and ``sndr`` of ``model`` (60.37 dB at fast_hot), each at the code found at its corner, in the CI run of commit d0f1daf; the width slip aimed at ``tracking_harmonics`` (caught, 0.60 mV at slow_cold), while its entry aimed at ``sndr`` stays open, since the restored range leaves ``sndr`` at 57.97 dB with the slip; ``tests/test_gain_step.py`` and ``tests/test_model.py`` (gain units restore the steps).
   * - S2
     - A clean-clone ``.ci/run`` took 300.8 CPU-minutes on a second 8-core machine, where the same benches took 135.6 here, so a 2-core machine of that speed would pass CI's 120-minute limit.
     - high
     - The comparator's trips are read by a noiseless bisection (trim residual, trim carries, resolve time, the model's trips and ``adc_dc``'s trip), the noise record takes steps of 0.5 ns, and ``tracking``, ``vcm_load`` and ``clock_edges`` take longer largest steps; each cut was checked against the figures of the shorter one, and no sample, corner or row was dropped. The gain units add 192 devices to the converter's four halves, which doubles the time of every run that holds the DAC. The budget of 100 CPU-minutes where ``comparator_offset`` takes 14 is not met: the CI run of commit d0f1daf took 150.2 CPU-minutes, where ``comparator_offset`` took 13.1. ``signoff/pending`` lists it as ``ci_cpu_budget`` with the table and three recorded attempts (``doc/notes/ci_cpu_budget.md``).
     - ``.ci/run``, which prints its wall and CPU time and the CPU table by bench (24 min 43 s and 150.2 CPU-minutes in the run of commit d0f1daf); the README's bench table.
   * - G1
     - No fixed count of gain units holds ±0.05% over the corners, and about 90 fF more appeared on the top plate at slow_cold than at tt, which no device obviously explained.
     - high
     - A 4-bit gain code in steps of one unit, found at each corner. The slow_cold excess is no device: the old bench's operating point failed at slow_cold and ngspice's transient fallback left the reference bypass short, so vref was 2.2 mV low when bit 8 moved (``doc/notes/dac_cp_slow_cold.md``). The gain run now checks that vref has settled at the sampling instant and fails where it has not.
     - ``dac_step`` at every corner at the code found there; ``tests/test_gain_step.py`` (an unsettled reference fails).
   * - G2
     - Cp rests on Magic's fringe of TopMetal1 to the substrate, so the chip's Cp may be as low as the 2.85 units outside the DAC, where five fixed gain units would leave +0.41% of gain.
     - high
     - The gain code covers Cp from 2 to 17 units. The datasheet gives the code that a Cp of 2.85 units needs at each corner, read from the corner's gain at codes 0 and 15. ``honsar/gain_trim.py`` picks the code on the tester from conversions of a known input of both signs at two gain codes.
     - ``tests/test_gain_trim.py`` (known gains of both signs, noisy codes equal and unequal in both orders, truncated and garbled records); the datasheet's gain table, from ``dac_step``.
