Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and again later on cases found by reading it. Each
row below is a case that was shown to fail on the plan as first written, with
the fix that the design carries and the test or run that covers it. A row
whose cover is not built yet says so and has a line in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The top-plate parasitic divides every DAC step but not the sampled
       input, so full scale shrinks to ±VREF/(1+p). With 8% of parasitic the
       ±0.95 V inputs clip and the sine gives about 41 dB SNDR.
     - serious
     - Parasitic at most 3% of the array at typical and 4% at cap bcs,
       comparator input, switch and wiring included.
     - ``adc_dc`` prints ``full_scale_v`` and judges ``dc_linearity`` and
       ``function_typical`` at every corner. The model's SNDR is pending.
   * - R2
     - With SAMPLE high in reset the bootstrap capacitor never charges, the
       first conversion sees a switch with no gate drive and reads mid-scale.
     - serious
     - SAMPLE low in reset, first track at P0 after release, first DRDY after
       a whole conversion, a mid-conversion reset abandons its conversion.
     - ``adc_dc`` starts from a supply ramp and a long reset and has a reset
       in conversion 9; ``lulsar.dcfit`` rejects a DRDY after a cut
       conversion and judges every completed one. The Icarus test in
       ``tests/test_logic.py`` checks the reset sequence.
   * - R3
     - A capacitor imbalance on the latch nodes is worth (ΔC/C)(I/gm) at the
       input. In strong inversion I/gm doubles as the common mode falls, so a
       word found at 0.5 V over-corrects the late decisions by about 1.6 mV.
     - serious
     - Input pair in weak inversion at every common mode and corner, trim
       weight within ±10% over common mode.
     - ``comp_trim`` prints ``trimmed_offset_cm_mv`` at 0.5, 0.25, 0.1 and
       0 V. The model's DNL over 30 seeds is pending.
   * - R4
     - With 3 mV of untrimmed sigma the worst of 30 seeds needs 7 mV of
       correction, and the n·kT/q drift of the trim weight leaves 1.4 mV.
     - serious
     - Untrimmed sigma at most 2.0 mV, trim step 0.35 to 0.5 mV, range
       ±10.5 mV or more.
     - ``offset_trimmed`` over 3 corners, 30 seeds and 9 supply and
       temperature points; ``offset_sigma_untrimmed``.
   * - R5
     - The boosted gate reaches about 2.3 V at ff, so a plain pull-down sees
       2.3 V across it and a PMOS with its well at VDD clamps the node.
     - moderate
     - Gate-source, gate-drain and drain-source voltage at most 1.45 V,
       cascoded pull-down, PMOS wells on boosted nodes tied to the capacitor
       top.
     - ``switch_sfdr`` prints ``peak_vgs_v``, ``peak_vgd_v`` and
       ``peak_vds_v`` at every corner.
   * - R6
     - 46 flip-flops at 42 nW each take the whole 2.0 uW logic line before the
       clock tree.
     - moderate
     - Logic budget 3.0 uW, registers that change once a conversion
       clock-gated.
     - ``power_logic`` and the goal ``power_total_uw``, pending until the
       flow runs.
   * - R7
     - The CI estimate left out the planted faults and the comparator's
       analog configuration, and named the wrong longest run.
     - moderate
     - About 185 core-minutes, ``adc_dc`` at most 6 CPU-minutes a run.
     - The README's bench table gives each bench's measured CPU time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The model bench runs no trim search, so DNL and SNDR are judged on an
       untrimmed comparator whose offset hardly moves with common mode. The
       shipped part uses a word found at 0.5 V, and if the trim weight is 40%
       higher at 0 V the trimmed offset there is 1.8 mV, which shrinks a code
       beside mid-scale to about 0.06 LSB.
     - serious
     - Each model run first finds the word at 27 C and 1.2 V with the inputs
       at 0.5 V, as ``comp_trim`` does, and holds it while it measures the
       offset table at its own corner.
     - Not built yet: the model bench is pending.
   * - C2
     - A single decision per search step is right in a silent transient, but
       on silicon 0.35 mV rms of comparator noise, about one trim step, can
       reverse a step and leave 0.7 to 1.15 mV instead of 0.25 mV.
     - serious
     - The production search decides each step by a majority of 63
       decisions.
     - ``tests/test_trim.py`` runs the search on a comparator with seeded
       noise. The run on the model with its noise is pending with the model.
   * - C3
     - Production reaches only TRIM and DOUT. TRIM wired to the comparator in
       reverse order leaves word 0 unchanged, so every bench passes while the
       search on silicon ends at a wrong word.
     - serious
     - A search through the converter's own TRIM pins and DOUT[9] at typical,
       with known input offsets that exercise every trim bit, must give the
       words found on the comparator alone within one step.
     - ``trim_pins`` runs the search through TRIM and DOUT[9] at typical for
       offsets whose words are +21 (010101) and -22 (101010), and judges the
       difference from the comparator-alone search. The planted fault
       ``trim_pins_reversed`` reverses the wiring and must fail it.
