Design review findings
======================

The plan was reviewed before any circuit was drawn. Each finding below names the case that breaks the plan, the
change made to the plan or the circuit, and the test or run that covers it. "Run" means the test has been run
at the corners it names, on the schematic or, where it says so, with the extracted slice. "Open" means the
test is not built yet, and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and state
   * - R1
     - high
     - The plain fold (shift V84 - V16, five lowest up and five highest down) leaves each seed's random INL,
       so ideal thresholds pass 19 dB in only a third of the seeds.
     - The trim keeps the selection and chooses the REFU and REFD shifts separately by a search over the
       codes. The search first minimised the INL of a uniform ramp. It now maximises the row's own figure,
       the SNDR of a sine of amplitude sigma_OS computed from the measured thresholds, whose samples crowd
       at the window's ends (``window_adc.trim``, method ``searched``, the default, with ``inl`` and
       ``plain`` kept for comparison).
     - Run: the model bench at ss gives the three trims side by side, 11, 35 and 37 seeds of 50 for the
       plain fold, the INL search and the SNDR search, against 45 for ``sndr_yield``, which stays open
       with three further attempts in the design notes. ``tests/test_model.py`` reproduces the pass rates
       of the three trims on ideal Gaussian thresholds, five sets of 50.
   * - R2
     - medium (stretch)
     - The plain fold gains only 0.25 to 0.5 dB over one reference.
     - The search of R1.
     - Run: ``osdm_gain`` from the model bench at ss, 3.40 dB, met.
   * - R3
     - high
     - V16 = t(5) but V84 = t(26) moves four up and five down, leaving the window off the median.
     - Fold exactly the five lowest and five highest, V16 between t(5) and t(6) and V84 between t(26) and
       t(27), and keep the ramp span at 28 codes or more in the search.
     - Run: ``tests/test_trim.py`` on hand-made threshold sets in ascending, descending and shuffled order.
       ``conversion_span`` at every corner in the ramp bench.
   * - R4
     - high at ss
     - A moved slice shifts by dREF times g_ref/g_in, not by dREF, and the selector's NMOS half is off on
       the lowest line at ss.
     - Every moved slice is bisected again on its own line through its own selector at the chosen codes,
       the gain ratios are measured, and the codes are chosen once more. The selector's gates are sized for
       0.54 V at ss.
     - Run: the ramp bench prints ``gain_ratio_sliceN`` for each moved slice at each corner, and
       ``model_agreement`` compares the model with the transistors at each corner. The model bench takes
       each seed's gain ratios from its thresholds on the three lines.
   * - R5
     - medium
     - The transient is noiseless, so a model with noise disagrees with it by 0.5 to 0.7 code rms.
     - ``model_agreement`` runs the model with its noise set to zero.
     - Run: ``model_agreement`` at every corner in the ramp bench, with noise zero, and a test in
       ``tests/test_model.py`` that the noiseless model is deterministic. The noise, an estimate from .noise
       of 1.13 mV at ss, enters the SNDR only.
   * - R6
     - high
     - Wake-up came to about 260 ns: slow recharge of the mirror gates, merged and drifting ladder taps,
       and a three-cycle adder.
     - The bias start-up charges the mirror gates hard at PD release, PD opens only the ladder's bottom
       switch so the taps sit at VREF, the logic captures on the falling edge with a latency of 1.5
       cycles, and the wake bench starts from the worst power-down state.
     - Run: ``wake`` and ``wake_early`` at each corner from the worst power-down state (taps at VREF, bias
       gates at their rails, buffer outputs drained), and ``bias_start`` with all six buffers on VBN.
   * - R7
     - medium (stretch)
     - The logic alone takes 70 to 90 ns of the 100 ns stretch.
     - The shorter pipeline of R6.
     - Run: ``wake_100ns`` is printed by the wake bench.
   * - R8
     - medium
     - At ss, 1.08 V and -40 C a PMOS or complementary buffer pair has no headroom over 0.536 to 0.664 V.
     - Long NMOS input pair in weak inversion with a low tail saturation voltage.
     - Run: ``benches/refbuf_dc.sp`` at ss in every sign-off, as the project's rows ``buffer_tail_headroom``
       (100 mV or more, 139.8 mV) and ``buffer_offset`` (5 mV or less over 10 mismatch samples, 3.78 mV),
       and ``buffer_phase_margin`` at every corner (59.1 to 63.8 degrees).
   * - R9
     - medium
     - The macro holds about 2,700 PSP devices, so an ss ramp may run past CI's aim.
     - Tree muxes kept, the default relative tolerance in the macro decks, five ss cycles timed before the
       first full run, and each macro run's CPU time printed.
     - Run: five ss cycles of the macro took 232 CPU seconds (110 ns from the operating point, with KLU)
       before the first full run. The macro decks use KLU, without which the ss ramp and wake ran past
       their time-outs, and the ramp runs in two segments side by side. In the ``.ci/run`` of commit
       824a24c the macro part of the ramp took 684 to 813 CPU seconds a corner and the whole of
       ``make test`` 17.5 minutes of wall time and 106 CPU minutes on 8 cores. With the model bench, its
       fault run and the logic's flow beside it, the ``.ci/run`` of commit 2a00c47 took 27.8 minutes and
       177.6 CPU minutes and that of c5d7cc1 25.1 minutes and 163.2 CPU minutes, with the macro part of the
       ramp at 917 to 1123 CPU seconds a corner, so the CPU budget of 170 minutes is open in
       signoff/pending until it holds with room.

Second review
-------------

A second reading of the plan and the specification gave three more cases. Each held for the plan as
written; the table says what the design does about it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and state
   * - S1
     - high
     - A wake bench at zero input cannot see the shifted lines settle: in power-down the taps sit at VREF,
       so REFU and REFD start with no shift, and at zero input the REFU slices' errors cancel those of
       the REFD slices in n_H.
     - The wake benches' input alternates between +0.7 and -0.7 sigma_OS of seed 7's trim, one level a
       conversion, and each level is held to its own settled code.
     - Run: ``wake`` and ``wake_early`` at tt, ss and ff (schematic, sign-off run of commit 98863e0); at ss
       the positive level read 3 codes off 60 ns after the release, and the tests of ``window_adc.wake``
       check the alternating case in both orders.
   * - S2
     - high
     - VALID counts cycles, but the references settle in time from the release, so a count set at one
       release phase flags unsettled codes at another.
     - ``wake_early`` releases PD just before the synchroniser's edge, where VALID comes soonest, and
       ``wake`` just after one, where the wake time is longest. Both count the VALID codes more than 1 code
       off the settled code, as the project's rows ``wake_valid_codes`` and ``wake_early_valid_codes``
       (at most 0).
     - Run: none flagged at tt, ss or ff with VALID five cycles after the release; the wake time is
       144.8 ns at the latest phase and 125.2 ns at the earliest, at all three corners (schematic, sign-off
       run of commit 98863e0).
   * - S3
     - medium
     - Five-bit codes reach 32 of the 65 taps of VCM plus and minus 64 mV; shared taps give too little range
       and every second tap too coarse a step.
     - Already so in the ladder: each tap mux has its own 32 taps at the 2 mV pitch, CP and CN from
       VCM - 32 to VCM + 30 mV, UP and DN from VCM to VCM + 62 mV, UN and DP from VCM to VCM - 62 mV.
       The README's pin table gives the map.
     - Run: in every trim ``window_adc.levels`` simulates the six buffers' outputs over all 32 codes and
       stops unless each line steps by 0.5 to 4 mV a code in its own direction; the trim reads its shifts
       from that table.


Third review
------------

The sign-off run of commit ea358b2 showed four more cases. The table gives the state of each.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and state
   * - T1
     - high
     - At ff the moved slices flipped on the macro's ramp up to 7.9 mV from their bisected trip points (REFU
       late, REFD early), while the trim and the model take the bisected points.
     - Every reference and input line is decoupled with MIM capacitance in proportion to the slices that
       it serves, about 0.19 pF a slice, so that a clock edge moves every line alike, and each buffer drives
       its line through about 1.1 kOhm of rppd, which makes the decoupling a zero of its loop. The threshold
       bench drives each line through a network fitted to the buffer's output impedance, with the line of
       ``adc_core`` behind it. In the drawn slice, a VSS line shields REFCP from the tail's clock line.
     - Run: the project's row ``flip_distance`` (at most 3 mV) with the extracted slice gave 1.45 mV at tt,
       2.69 mV at ss and 2.51 mV at ff (``signoff sim`` of the ramp bench on commit e1a4a07 with the line
       decoupling), and 2.25 to 2.77 mV at ss for seeds 1 to 3 (``make seeds``). The row
       ``buffer_zout_fit`` holds the fitted network within 10% of the buffer from 1 to 300 MHz.
   * - T2
     - medium
     - Thin margins at ff: buffer phase margin 52.3 degrees against 50, span 28 codes against 28.
     - The Miller zero resistor went from about 0.8 to 1.6 kOhm, and the line decoupling behind the
       isolation resistor adds a zero to the loop. With the flips back at their trip points, the span that
       the trim aims at holds on the macro.
     - Run: ``buffer_phase_margin`` is 59 to 64 degrees at tt, ss and ff and 58.7 to 67.9 degrees at the
       crossings (``refbuf_ac``, schematic), and ``conversion_span`` 29, 30 and 30 codes with the extracted
       slice (the ramp runs of T1).
   * - T3
     - low
     - The ladder was written out device by device (873 lines), so a size or a tap could not be checked by
       reading.
     - The 32-to-1 tap mux is a tree of one transmission-gate 2-to-1 mux (``tg_mux2``), described once; the
       device count, sizes and tap map are unchanged.
     - Run: the 6 x 32 buffer levels at tt came out the same before and after (``window_adc.levels``), and
       every macro bench includes the new hierarchy.
   * - T4
     - medium
     - The macro ramp runs at a relative tolerance of 1e-3, so a numerical error could be taken for
       kickback.
     - The tt ramp is run once at 1e-4 as well, outside CI, and each slice's flip is compared.
     - Run: at tt (schematic, seed 7) the ramp at 1e-4 gave the same decision of every slice in every
       cycle as at 1e-3, so no slice's flip moved by a ramp step (1.55 mV), and the same n_H on all 40
       cycles; the macro took 1,172 CPU seconds against 439.

Fourth review
-------------

A reading of the built macro against the SNDR row, its input and its power-down state, and of the changed
plan, gave ten more cases. Their SNDR figures came from numpy runs on ideal Gaussian thresholds. The
table gives the fix and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and state
   * - V1
     - high
     - The trim always moved the five lowest and five highest slices and searched only the two shifts. On
       ideal thresholds it passed 19 dB in 83.5% of seeds, and the model bench gave 37 of 50.
     - The default trim (``--method line``) also chooses each slice's line: the outer slices move toward
       the centre as the technique states, an inner slice may move toward the centre where that raises the
       sine's SNDR, and single-slice changes alternate with the grid of shift pairs until nothing improves.
       The plain fold and the fold with searched shifts stay as methods.
     - Run: the model bench at ss prints the three trims side by side (50 seeds of 50 at 19 dB with the line trim, median 22.69 dB, against 38 with the searched fold and 11 with the plain fold (sign-off run of commit 6d9bae2, extracted slice)).
       ``tests/test_trim.py`` reproduces the three pass rates on a set of 50 ideal seeds (plain 20,
       searched 44, line 50) and moves an inner slice in both orders.
   * - V2
     - low
     - The span rule costs yield, and a rule in millivolts cannot be met in about a fifth of seeds.
     - The line trim keeps the aim of 30 codes and the floor of 28. A set that reaches no 28 codes is
       marked (``span_short``), never passed silently.
     - Run: ``conversion_span`` at tt, ss and ff (30 codes at every corner in the sign-off run of commit 6d9bae2); a trim test on a set where no choice
       reaches 28 codes.
   * - V3
     - high
     - A slice moved on an assumed gain ratio can leave the window.
     - Every moved slice is bisected on its own line at the candidate's codes, and the search is repeated
       with the measured gain ratios.
     - Run: the ramp bench prints each round, the moved slices and their measured gain ratios. At tt the
       first round's assumed gains predicted 30 codes and the bisections gave 28; the second round gave 30
       (``python3 -m window_adc.trim_flow --corner tt``, schematic).
   * - V4
     - high
     - The model's thresholds on REFU and REFD, and the gain ratios that follow from them, were never
       compared with bisection.
     - The model bench bisects seed 7's 31 slices on REFC, REFU and REFD at its own trim codes, each near
       the balance's prediction, and prints the rms and worst difference.
     - Run: the project row ``model_threshold_rms`` (at most 1.5 mV at ss) gave 1.03 mV rms at ss (0.89, 0.92 and 1.25 mV on REFC, REFU and REFD, worst 2.53 mV on slice 0 on REFD) in the sign-off run of commit 6d9bae2.
   * - V5
     - high
     - No source impedance was stated for the input lines, which carry about 6 pF each with no
       track-and-hold, and every bench drove them through 100 Ohm.
     - The datasheet gives 600 Ohm or less a line and the input capacitance. The threshold and ramp
       benches drive both inputs through 600 Ohm.
     - Run: ``input_drive`` gives 0.39, 0.60 and 0.23 mV at the next decision at tt, ss and ff with
       600 Ohm (about 680 Ohm meets 1 mV at ss), and the row ``input_settling`` holds it at ss in every
       sign-off. The ramp with 600 Ohm on VINP and 100 Ohm on VINN (``make ramp-unequal``) gave
       30 codes, no code drop, a worst flip distance of 1.16 mV and 1.03 mA at tt (extracted slice, tree of commit af4e9e4, outside sign-off), against 30 codes, 2.38 mV and 1.03 mA with 600 Ohm on both inputs in the sign-off run.
   * - V6
     - high
     - The wake deck set the buffer outputs to 0 V by .ic although the output pull-up lifts every line to
       VDD in power-down, and a failed operating point drops .ic silently.
     - Both wake benches start from the power-down steady state and check every line at VDD before the
       release. ``window_adc.spice.run`` fails a run whose log shows the transient operating point where
       the deck sets its state by .ic, and the power-down deck's figure fails if its latches did not start
       decided.
     - Run: ``wake`` and ``wake_early`` at tt, ss and ff from that state (144.8 and 125.2 ns at every corner with no early valid code, sign-off run of commit 6d9bae2);
       ``tests/test_tooling.py`` fails a small log with the fallback and passes one without .ic.
   * - V7
     - medium
     - The start-up and tap-settling benches loaded each buffer with 300 fF, not its line.
     - Both benches drive the line networks of ``adc_core`` from the power-down state. The start-up row
       times the tail current of a buffer and prints the supply current's settling beside it.
     - Run: ``bias_startup`` gave 44.2, 46.3 and 34.5 ns at tt, ss and ff on the tail current, with the supply current within 5% after 71.9, 113.3 and 56.4 ns (sign-off run of commit 6d9bae2). ``ladder_settle`` from the real state gave 102 ns at ss
       against the plan's 30 ns, which stays in signoff/pending.
   * - W1
     - high
     - A slice inside the window that never flips on the ramp was scored by its distance to the ramp's end,
       so it could pass ``flip_distance`` while the span fell.
     - Such a slice now counts as the ramp's whole span, which fails ``flip_distance``, and the ramp bench
       prints that it never flipped.
     - Run: ``tests/test_measure.py`` with a slice that never flips, in both orders; ``flip_distance`` at
       every corner (2.38, 2.14 and 2.21 mV at tt, ss and ff in the sign-off run of commit 6d9bae2; seeds 1 and 2 at ss gave 3.49 and 3.96 mV with ``make seeds``, which stands in signoff/pending).
   * - W2
     - high
     - An 8-bit RQ of 5 integer bits spans 32 LSB, one more than the window, while after the trim one to
       three thresholds lie beyond the window, and the plan did not say whether an entry wraps or clips.
     - RQ is 9 bits signed about the median, 6 integer and 3 fractional bits (plus and minus 32 LSB), and
       the trim saturates an entry beyond that and prints it.
     - Run: ``tests/test_requantization.py`` with thresholds beyond the window on both sides; the logic's
       testbench loads tables with -256 and +255 at both ends of the range.
   * - W3
     - high
     - A reload stopped by PD with the clock stopped woke with a mixed table and RQ_VALID high, and an
       uncleared bit count let the next load rotate the table and still count as whole.
     - The bit count clears while RQ_LOAD is low and stops one past 288; the loaded flag clears on RST and
       when RQ_LOAD rises, and sets only when RQ_LOAD falls after exactly 288 bits.
     - Run: ``logic_bench`` with loads cut at 1, 100 and 287 bits, loads of 289 and 800 bits and a reload
       stopped after 100 bits by PD with the clock stopped, all with RQ_VALID low afterwards.
   * - W4
     - medium-high
     - Gain ratios that depend on the codes can make a repeated bisection cycle between two shift pairs.
     - Bisections are kept by slice, line and codes, a candidate is scored only with its own
       measurements, and the search stops after at most three rounds with the best fully measured
       candidate.
     - Run: ``tests/test_trim.py`` builds code-dependent gains that make a plain search cycle, and the
       rounds stop within three with a fully measured candidate.
   * - W5
     - high
     - CI took 140.8 minutes pinned to two cores, past the 120 minutes of a 2-core machine.
     - ``refbuf_ac`` solves with KLU (43 CPU seconds at ss against 462), the trim takes its levels from the
       mux run and one buffer sweep (39 CPU seconds at ss against 191), the bisections judge the first
       decision (5.5 CPU seconds a near search at ss against 13), the ladder fault reruns the short
       ``model_ladder`` bench in place of the model bench, the ramp runs in one segment, the longest
       benches are listed first, and the macro decks preset the re-quantization table through the
       co-simulation in place of a serial load of 5.8 us, which the logic's testbench covers.
     - Run: the ``.ci/run`` of commit 6d9bae2 pinned to two cores (clean clone, empty HOME) took 43.5 minutes and 86.1 CPU minutes, with both sign-offs at SIGNOFF PASS; under signoff a bench runs at most half the cores in parallel. With the re-quantizer and the buffer's own sign-off, that of commit a2029df took 46.4 minutes and 91.8 CPU minutes, all three sign-offs at SIGNOFF PASS. With the six buffers as drawn in every macro bench, that of commit ba47a09 took 61.1 minutes and 118.2 CPU minutes, all three at SIGNOFF PASS.

Fifth review
------------

A reading of the built macro with the drawn buffer, its bias, its power-down state, the table rule and a
wide mode gave the cases below, with figures from ``signoff sim`` runs and single-device extractions. The
table holds the case that the design has taken up so far. The others (the lines' power-down state, the wake
within 100 ns and its margin, the shifted lines' loss in the macro, the table rule and the wide mode) stand
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and state
   * - X1
     - high
     - With the drawn buffer in the macro, bias_startup at ss was 105.2 ns against 100. While the lines
       recover after release, the outputs' gate-drain capacitance feeds VBN for about 25 ns against VBN's
       6 ns time constant, so the tails follow it (+5.2% drawn against a 5% band). The 2.0 fF between OUT
       and VBN lies mostly inside the sink xm7, so no routing removes it, and a capacitor on VBN made the
       start slower. The output device's 8 um fingers against the mirror's 2 um finger carried narrow-width
       error into the 12 to 1 ratio, and the input pair had no substrate ring of its own.
     - The VBN leg carries four times the core current (xmb5 32/1 um, xmb6 80/0.5 um). bias_start prints
       the tail's peak deviation after its first turn inside the band. The output device is twelve 2 um
       fingers with a well tie beside it, and the input pair has a substrate ring. The threshold bench's
       buffer network is refitted to the drawn buffer.
     - Run: in the sign-off run of commit ba47a09, bias_start with the six buffers as drawn gave 21.1, 29.45
       and 16.95 ns at tt, ss and ff with a peak of +1.0, -2.1 and -1.0%, signoff/refbuf.toml passed (DRC,
       LVS, margin at every corner, the crossed-gates slip caught), and with the buffer's layout key in
       signoff/adc.toml every row of it stayed met, buffer_zout_fit within 1.33% at every corner.
