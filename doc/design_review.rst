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
       ``function_typical`` at every corner. The model bench measures each
       side's parasitic (0.70% at typical) and judges ``sndr`` at 30 seeds
       and three corners.
   * - R2
     - With SAMPLE high in reset the bootstrap capacitor never charges, the
       first conversion sees a switch with no gate drive and reads mid-scale.
     - serious
     - SAMPLE low in reset, first track at P0 after release, first DRDY after
       a whole conversion, a mid-conversion reset abandons its conversion.
     - ``adc_dc`` starts from a supply ramp and a long reset and has a reset
       in conversion 9; ``lulsar.dcfit`` rejects a DRDY after a cut
       conversion and judges every completed one. The ``logic`` bench
       checks the reset sequence around the model (``logic_bench``) and
       counts unknown outputs after reset in Icarus (``logic_reset``).
   * - R3
     - A capacitor imbalance on the latch nodes is worth (ΔC/C)(I/gm) at the
       input. In strong inversion I/gm doubles as the common mode falls, so a
       word found at 0.5 V over-corrects the late decisions by about 1.6 mV.
     - serious
     - Input pair in weak inversion at every common mode and corner, trim
       weight within ±10% over common mode.
     - ``comp_trim`` prints ``trimmed_offset_cm_mv`` at 0.5, 0.25, 0.1 and
       0 V. ``dnl`` and ``dnl_corners`` judge the model's DNL over 30
       seeds with the offset table of each seed.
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
     - ``power_logic`` from the routed flow and the goal ``power_total_uw``
       (1.31 + 3.75 = 5.06 uW against 12). The result register is clocked
       through the kit's clock gate, which saves 0.42 uW. The logic misses
       its 3.0 uW budget (``doc/failures/logic-power-budget.md``).
   * - R7
     - The CI estimate left out the planted faults and the comparator's
       analog configuration, and named the wrong longest run.
     - moderate
     - About 185 core-minutes, ``adc_dc`` at most 6 CPU-minutes a run.
     - The README's bench table gives each bench's measured CPU time.
       ``model_agreement`` is the longest command run (17 minutes in CI).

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
     - ``benches/model.py`` runs the transistor search before it measures
       the table, in that order in every run (``trim_word_transistor``, then
       ``offset_cm_mv``).
   * - C2
     - A single decision per search step is right in a silent transient, but
       on silicon 0.35 mV rms of comparator noise, about one trim step, can
       reverse a step and leave 0.7 to 1.15 mV instead of 0.25 mV.
     - serious
     - The production search decides each step by a majority of 63
       decisions.
     - ``tests/test_trim.py`` runs the search on a comparator with seeded
       noise. The model bench runs the same search with 63 votes a step on
       the model with its comparator noise, and ``model_trim_noise`` (own)
       judges the residual it leaves at 27 C, 1.2 V and 0.5 V.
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

Review of the first cut and of the revised plan
-----------------------------------------------

The first cut was read as a design review reads it: every netlist, every
bench, a CI log from a clean clone and the per-sample figures of
``comp_trim``. Those findings are R8 to R11. The revised plan was then
reviewed for failures between its parts, which gave S1 to S7.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - The trimmed offset moved from 0.5 V to 0 V common mode by up to
       2.7 mV (tt), 3.2 mV (ss) and 2.1 mV (ff) over 30 samples. The MSB is
       decided at 0.5 V and bits 6 to 0 near 0 V, so 3.2 mV (1.6 LSB) lands
       on the mid-scale code, a missing code against DNL ±0.8 LSB.
     - serious
     - A cross-coupled NMOS pre-latch on the pair drains regenerates while
       the pair is still in saturation at 0 V and is released 40 ns later,
       so the latch PMOS mismatch no longer reaches the input through a
       gain that falls with common mode
       (``doc/failures/comparator-offset-common-mode.md``, with three
       failed attempts before it).
     - ``offset_cm_shift``, a row of the project's own: largest minus
       smallest trimmed offset at 0.5, 0.25, 0.125, 0.0625 and 0 V at each
       corner's own supply and temperature, at most 1.0 mV, 30 samples at
       three corners. ``comp_trim`` also prints the trim weight's change
       from 0.5 V to 0 V. The model's DNL at three corners is pending.
   * - R9
     - The trim capacitors' drains and sources were the TRIM pins, so each
       evaluation pushed charge through the pin driver. With 20 kohm in
       place of 1 kohm the residual offset moved by up to 0.21 mV.
     - moderate
     - Each trim bit drives a minimum inverter on the comparator's own
       rails, and the inverter drives the capacitors.
     - The 1 kohm and 20 kohm runs of
       ``doc/failures/comparator-trim-pin-charge.md``. ``comp_trim`` and
       ``trim_pins`` simulate the buffered bank.
   * - R10
     - ``switch_sfdr`` read each held sample 1 us into the hold, while the
       LSB is decided 7.9 us after the sampling edge, so about 0.8 LSB of
       signal-dependent droop at ff and 70 C went uncounted.
     - moderate
     - Each sample is read at the instant of the LSB decision, 8.3 us after
       its sampling edge.
     - ``switch_sfdr`` at every corner: 73.5 dB at ff_1p32_70, against
       96.0 dB when read 1 us into the hold.
   * - R11
     - ``comp_speed`` included the kit's cells by one machine's absolute
       path, and CI, two benches and a test fell back to that path when
       ``PDK_ROOT`` was unset.
     - minor
     - Every deck and script reaches the kit through ``$PDK_ROOT`` and
       fails with a clear message when it is unset or holds no kit.
     - CI on a clean clone. ``tests/test_trim.py`` runs ``comp_trim`` with
       an empty ``PDK_ROOT`` and with one that holds no kit, and both must
       fail.
   * - S1
     - Counted as the phases that ``signoff`` runs one after another, CI
       adds up to 35 to 39 minutes once the model comes, not 25, because
       ``trim_pins`` (8.2 min) runs again under its fault and the two
       configurations ran one after the other.
     - serious
     - ``trim_pins`` runs once for each input offset (its ``offset_mv``
       parameter), and the comparator's configuration runs beside the
       converter's. ``adc_dc`` is brought towards 6 CPU-minutes.
     - The CI wall time and each bench's CPU time in the README.
       ``adc_dc`` still takes more than 6 CPU-minutes: deck options saved
       11%, and the step limit of R12 costs more than that. With the model,
       the logic and the flow in, CI took 56 minutes, over its 30-minute
       aim, because the 18-minute ``model_agreement`` run starts 29 minutes
       into the spec phase (``doc/failures/ci-wall-time.md``). The DAC fault
       runs 30 ``model`` runs at typical, and the comparator's
       configuration runs beside the converter's.
   * - S2
     - Once the comparator is drawn every bench simulates its extracted
       netlist, so a slip planted in ``spice/lulsar_comparator.sp`` leaves
       every figure unchanged and the faults check fails.
     - serious
     - The first circuit fault is planted in the sampling switch, which
       stays schematic, against ``switch_sfdr``.
     - The switch fault in ``signoff/lulsar.toml``.
   * - S3
     - At 0 V common mode at ss the tail node sits one weak-inversion Vsg
       above ground, below the level at which the latch starts, so the pair
       leaves saturation before the latch regenerates and the latch's own
       mismatch reaches the input.
     - serious
     - As R8. The pre-latch regenerates about 0.25 V above ground.
     - ``offset_cm_shift``. ``comp_speed`` prints the pair's source-drain
       voltage at the pre-latch onset at 0 V.
   * - S4
     - ``comp_speed`` instantiated ``lulsar_cdac``, which is not a cell of
       the comparator's own configuration.
     - moderate
     - Each input is loaded by kit cap_cmim units of the array's area and
       its wiring estimate, and the one deck runs in both configurations.
     - ``comp_resolve`` in ``signoff/lulsar.toml`` and
       ``signoff/lulsar_comparator.toml``.
   * - S5
     - ``comp_speed`` applied ±0.6 mV about zero at reltol 1e-4, where
       0.66 mV of numerical offset was measured at 0 V, so a comparator
       with 0.7 mV of systematic offset would read as unresolved.
     - moderate
     - At each common mode the threshold is found in the same run at
       reltol 2e-5, and ±0.6 mV is applied about it.
     - ``comp_resolve``.
   * - S6
     - The comparator has no biased state for ``.noise``, the model holds
       no offset against trim word, and ``[spice]`` options reach every
       simulation, so KLU there would break ``.noise``.
     - moderate
     - A ``.noise`` fixture of the input pair biased at its tail current,
       integrated over the measured integration time and labelled an
       estimate. The trim step is measured at words -32 and +31. KLU only
       in a transient deck's own options.
     - ``lulsar/blocks.py`` biases a copy of the pair and its tail switch
       at the XP/XN level halfway to the pre-latch onset, runs ``.noise``
       on the sparse solver and integrates through the sinc of the
       integration time measured in the same run (an estimate). The model
       bench measures the trim step at words -32 and +31 and holds the
       offset against word. ``[spice]`` holds no KLU.
   * - S7
     - ``dnl`` runs at typical only, and a shift defined as the largest
       change from 0.5 V passed offsets of 0, +0.8, +0.3 and -0.9 mV, which
       give 0.87 LSB of DNL at codes 255 and 767 at ss.
     - moderate
     - ``offset_cm_shift`` is the largest minus the smallest offset over
       five common modes. A row of the project's own holds the model's DNL
       at three corners.
     - ``offset_cm_shift`` and ``dnl_corners`` (own).
   * - R12
     - The transistor converter driven by a near-full-scale sine stopped with
       "timestep too small" during a decision at ss_1p08_m10, and later the
       16 DC inputs of ``adc_dc`` stopped the same way at ss_1p08_m10 and
       ff_1p32_70. The kit's models failed to converge on a step that had
       grown too long for a regenerating latch.
     - moderate
     - The converter decks limit the step to 2 ns, and ``comp_speed`` to
       1 ns (``doc/failures/moving-input-timestep.md``).
     - ``adc_dc`` at every corner, and six conversions of a sine
       (``benches/adc_sine.sp``) at every corner and crossing in
       ``doc/crossings.md``.

Review of the drawn comparator, the model and the flow, and of the plan to draw the macro
------------------------------------------------------------------------------------------

The landed design was read with a CI run on a clean clone and held-out
transistor runs, and the plan's sections for drawing the arrays, drivers,
switches and macro and for conversion on demand were read for failures
between their parts. R13 to R16 are findings on the design, P1 to P5 on the
plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The transistor converter driven by a coherent 1.9 Vpp sine for 66
       conversions from power-up stopped with "timestep too small" at
       62.95 us at ss_1p08_m10 with the settings of ``adc_dc`` (2 ns step
       limit, ``xtrtol`` 2), and completed without ``xtrtol``. The cause
       was not recorded.
     - moderate
     - The cause lies in the simulator: the kit's PSP model has no voltage
       limiting and returns NaN where Newton diverges on a step that spans a
       latch's regeneration, and ngspice retries from that NaN
       (``doc/failures/moving-input-timestep.md``). No tolerance or shunt
       removes it, so every converter deck keeps the step short wherever a
       latch can turn on: the DC decks at 2 ns or less from 2 to 152 ns
       after each clock fall (``benches/step_pacer.sp``) and 10 ns
       elsewhere, with ``xtrtol`` 2 and a 10 pA absolute current tolerance,
       and the sine record at 0.5 ns at tt_1p20_27, where 2 ns stopped
       after 21 conversions. The datasheet's integration notes state both.
     - ``make sine-record``: 66 coherent conversions completed at each of
       the three corners, SNDR and SFDR from the codes, recorded in
       ``doc/sine_record.md`` with the settings of each run; every DC run of
       ``adc_dc``, ``model_agreement`` and ``trim_pins`` in CI.
   * - R14
     - The pre-latch is released by a fixed delay, not by its decision.
       Where the release comes before the pre-latch has regenerated, the
       main latch's mismatch reaches the input again, and the trimmed offset
       moves more over common mode at the cold corners.
     - moderate
     - The release stage's starved PMOS is 10 um long in place of 6 um, so
       the release comes at least 4.9 regeneration time constants after the
       decision at every common mode and corner. Releasing from the decision
       was not needed (``doc/failures/comparator-prelatch-release.md``).
     - ``prelatch_release_margin`` (own, comparator configuration, at least
       1.6 time constants), printed by ``comp_speed`` through
       ``lulsar/prelatch.py``; ``offset_cm_shift``.
   * - R15
     - No row judged the switch's peak device voltage or the trim bank's
       steps at its major carries. The logic's comment on an unresolved
       comparator and the comparator document's valid time were wrong, and
       ``make codes`` in a fresh clone stopped for want of the layouts.
     - minor
     - Rows of the project's own for both. The comment says that the NOR SR
       latch holds the previous decision, the document gives the valid time
       from the runs, and ``make codes`` draws the layouts first.
     - ``switch_device_voltage`` (own, at most 1.45 V) and
       ``trim_carry_steps`` (own, every carry step above 0.05 mV, bench
       ``trim_carries``).
   * - R16
     - A mismatch seed is not a part: ngspice draws each device's mismatch
       in the order in which the deck expands its devices, so one seed gives
       the comparator-alone decks and the converter deck different parts.
     - minor
     - The documents say that the model's samples are draws from the kit's
       distributions and not the converter's parts of the same number, and
       no figure pairs two decks of one seed as one part.
     - The README and the datasheet. ``trim_pins`` and ``model_agreement``
       run at nominal.
   * - P1
     - Filling the point-symmetric pairs from the centre outwards puts bit 8
       on the grid's edge, where a unit lacking a neighbour's strap reads
       about 0.18 fF light, so bit 8 would read about 0.57 LSB light.
     - serious
     - Each bit holds its binary share of the edge sites and of each ring,
       every unit has the same strap, and the dummy ring's plates sit on BD.
       The drawing script checks each bit's centroid
       (``tests/test_cdac_layout.py``).
     - ``cdac_weight_error``, ``cdac_top_parasitic`` and
       ``cdac_top_parasitic_bcs`` in ``signoff/lulsar_cdac.toml``; ``dnl``
       and ``dnl_corners`` on the extracted arrays.
   * - P2
     - Once a cell has a layout key its schematic is no longer simulated, so
       a fault planted in the array's generator changes nothing.
     - serious
     - The DAC fault is a slip in the array's drawing script, one bit 7 unit
       joined to the bit 8 line, built with ``make layout``. Each drawn
       block has its own layout fault.
     - ``cdac_bit7_unit_on_bit8`` fails ``dnl`` in ``signoff/lulsar.toml``
       and ``lvs`` in ``signoff/lulsar_cdac.toml``;
       ``driver_dummy_gate_on_vref`` fails ``lvs`` in
       ``signoff/lulsar_dac_driver.toml``.
   * - P3
     - The macro's top cell would join the blocks and route the top plates
       with no configuration checking its DRC, LVS or LEF.
     - serious
     - The macro's own configuration with an LVS netlist of the drawn cells
       and the flow's logic.
     - Not built yet: the switches and the top cell are not drawn.
   * - P4
     - With conversion on demand, a clock stopped after P11 leaves SAMPLE
       high, and the boost capacitor leaks through the switch.
     - serious
     - Idle in hold until a START begins P0.
     - Not built yet: the START mode is not designed.
   * - P5
     - The floorplan's rows give about 0.045 mm2 before rings against the
       0.04 mm2 budget, and the datasheet's pitch assumed shared plates.
     - moderate
     - Budget 0.05 mm2, the logic as a strip, areas of the drawn cells as
       signoff measures them.
     - The datasheet's area table.

Review of the drawn arrays and drivers
--------------------------------------

The landed design with the arrays and drivers drawn was read against the
plan for the macro, with a CI run on a clean clone and runs outside the
project of the release stage, the drivers on the extracted array, and the
whole CI's CPU time. R17 to R21 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The comparator takes 1.0 pJ a decision at typical and 3.0 pJ at
       ff_1p32_70 against the plan's 0.3 pJ. The release stage alone draws
       0.29 pJ a cycle at typical and 1.04 pJ at ff_1p32_70, most of it in
       the minimum inverter XPD2/XND2, whose input DELAY1 ramps slowly
       through the window where both its devices conduct and keeps rising
       after the release.
     - moderate
     - ``comp_speed`` prints the energy a decision by part at each corner;
       a release stage that switches cleanly and nothing that holds
       current after the decision; a row of the project's own on the
       energy a decision, 0.3 pJ at typical and 0.45 pJ at the other two
       corners.
     - Not built yet: the comparator is not yet redesigned for its
       energy, and the energy row is not yet written.
   * - R18
     - ``driver_step`` loads each bit with schematic capacitors, not with
       the extracted array, whose bit 8 bus has about 1.6 pF to its
       neighbours and whose BD holds the dummy ring and the shield on one
       small device. With both cells extracted the top plate settles after
       a bit 4 step more slowly than after the bit 8 step that the bench
       takes, and BD is kicked to 0.45 V and recovers within 1 mV only after
       54.5 ns at typical and 67.3 ns at ss_1p08_m10.
     - moderate
     - A bench in the converter's configuration steps bit 8 and bit 4 of the
       extracted drivers into the extracted array through the 100 ohm
       reference source and watches BD and the quiet bits, held by a row at
       100 ns; the drivers' own bench takes its loads from the array's
       extraction; BD's driver is sized for its load.
     - Not built yet: the bench and its row come with the drawn switches
       and the joins.
   * - R19
     - The floorplan's joins can't be made by abutment: the array's bit
       buses leave it at a 0.6 um pitch at its lower left corner, while the
       drivers' B pins sit at an 11.3 um pitch over a top edge wider than
       the array, and the top-plate exits lie beside the axis. A top cell
       would need analog wiring that no listed cell holds, so no bench
       would extract it.
     - serious
     - Bus stubs down to pins on the array's lower edge at the drivers'
       pitch, the drivers redrawn at the array's width under them, and each
       switch cell carrying its side's top-plate route from the array's exit
       to the comparator. A table of the cells' placements and a test that
       each join meets.
     - Not built yet: the stubs, the redrawn drivers and the join test
       come with the drawn switches.
   * - R20
     - Conversion on demand: with the clock gated on the logic's end of
       conversion, DRDY stays high through the idle; a START from another
       clock domain goes straight into the state register; an idle of
       10 ms at the converter's step would cost about 13 CPU-hours a run.
     - moderate
     - Gate only after the edge that drops DRDY, bring START in through a
       two-flop synchroniser on the free-running clock, and simulate the
       idle with the clock stopped and a long step limit, then run the
       conversion from its saved node voltages.
     - Not built yet: the START mode is not designed.
   * - R21
     - CI's process tree used about 270 CPU-minutes on eight cores. A
       machine of this project's kind may have two cores, where that is
       about 135 minutes of wall time against CI's limit of 120, and the
       macro's configuration would add more.
     - serious
     - Each comparator decision stops once SET or CLEAR has risen, each
       bisection probes first where the threshold is expected and keeps its
       brackets and resolution, ``comp_speed`` starts each search from the
       last common mode's threshold, and the converter decks hold the 2 ns
       step only from 2 to 152 ns after each clock fall, with 10 ns elsewhere
       (``benches/step_pacer.sp``). No row, limit, corner, sample count or
       fault changed. ``.ci/run`` prints its CPU and wall time, and
       ``make test`` takes its job count from ``nproc``.
     - The CPU and wall time that ``.ci/run`` prints, recorded in the README
       with each changed bench's figures and CPU time before and after.
