Design notes
============

Each entry is a failure met while the circuit was built, with its cause and the fix. Figures are from the
schematic in ngspice at the corner named.

Slice
-----

Comparator memory from the NAND latch
   A NAND SR latch on the comparator outputs loaded them according to its stored state. The first cut had a
   nominal trip of 10.9 mV and 0.4 to 1.5 mV of hysteresis at tt. The latch is now two input inverters
   feeding a NOR latch, with the same active-low ports, so each comparator output sees the same load at
   every clock edge. This departs from the NAND latch of the plan.

Floating comparator tail
   The tail node floated while CLK was low, so the trip point moved by up to 1.5 mV between the first cycle
   after the operating point and later cycles. A PMOS now precharges the tail to VDD.

Integration nodes left unprecharged
   Removing their precharge for speed gave 8 mV of hysteresis in one mismatch sample. The precharge is kept.

Slow resolution at ss
   The first sizing resolved 1 mV in 3.0 to 3.3 ns at ss. Latch devices of 0.4 um, minimum precharge
   devices and the kickback gate capacitors on the reference gates brought it to 2.2 ns.

Weak reference gates at 0.54 V and ss
   The first 0.3/0.6 um transmission gates were nearly off on the lowest line (time constant about 16 ns),
   so g_ref/g_in fell to 0.65. Gates of 1.2/2.4 um give 0.91 at ss with full recovery each half period.

Numerical trip errors
   With a 200 to 500 ps time step and the default trtol the StrongARM's regeneration was integrated so
   coarsely that a 5 mV input decided the wrong way, and trip points moved by up to 10 mV with the step.
   Trip searches use a 100 ps step and trtol=1. The macro decks hold XSPICE devices, for which ngspice sets
   trtol=1 by itself.

ngspice reset clears options
   A reset between bisection runs dropped the control-section options, and 2 of 30 samples failed. The
   resolve bench sets them again after each reset.

Clock stall in the resolve bench
   A 100 ohm clock source into about 3 fF stopped 22 of 30 samples with "timestep too small". The bench now
   puts the line capacitance of the array on its clock and input nodes.

References and bias
-------------------

Wide single-finger devices
   A 60 um single-finger PMOS gave 31 uA/um against 126 uA/um at 1 um in the kit model, and the first
   clock driver rose in 450 ps. Every wide device now has fingers of 10 um or less.

Ladder gates near 0.54 V at ss
   Both halves of each transmission gate sit near threshold, about 155 kOhm for a 1 um gate with five in
   series, and all six muxes hang about 7 pF on the string. The string current was raised from 50 to 100 uA,
   the gates were widened to 4 um and their PMOS wells were tied to VREF. Tap settling into a buffer input
   at ss is still about 100 ns against the 30 ns budget of the plan.

Tap settling from the drained state
   The earlier figure of about 76 ns for tap settling at ss came from a start where the operating point had
   failed and fallen back to a transient one, which drops the initial conditions, so the buffer outputs sat
   near 0.84 V at release rather than drained. The ``ladder_settle`` bench now raises the operating-point
   iteration limits and prints the whole window as its figure unless the lines are drained at release.
   From the drained state the old ladder took 96.7 ns at ss. Three attempts followed (schematic, ss, the
   codes of seed 7's trim at tt): the string at 400 uA alone gave 94.6 ns, although the string itself
   settled in 19 ns; with the mux wells on the top tap t64 instead of VREF, p-halves of 12 um and a stronger
   inverter on the 160 um PD switch it gave 83.3 ns, which is kept (3.76 uA in power-down at ff); wider
   gates (n 8 um, p 24 um) gave 108.6 ns and 0.5 to 1 pF of MIM at each buffer input 88 to 107 ns, because
   they load the string and the taps more than they absorb the buffer's start-up kick. The tap now follows
   the buffer, which barely moves for 50 ns from a drained output, so the plan's 30 ns stays out of reach.

Tap settling from the power-down steady state
   Since the lines were decoupled, the output pull-up of each buffer lifts its line to VDD in power-down,
   so the drained start above was not the state that the chip wakes from, and the bench's 50 mV check at
   release could no longer pass. The ``ladder_settle`` and ``bias_start`` benches now drive the line
   networks of ``adc_core`` (the 1.1 kOhm rppd, three wire sections and their decoupling) and start from
   the power-down operating point, and each checks that every line sits at VDD before release. From that
   state the worst tap (CP) settles to 1 mV 102 ns after release at ss and the lines' far ends 134.8 ns
   after it, while the string alone settles in 38 ns (schematic). The buffer pulls its line down from VDD
   through the isolation resistor and its input is disturbed until the loop recovers. The wake rows hold
   because VALID rises five cycles after the release. With the stiffer VBN leg (see REFC undershoot below)
   and the six buffers as drawn, the worst tap settles in 55.4 ns at ss, the lines' far ends in 91.2 ns and
   the string in 28.2 ns (``signoff sim`` of ladder_settle, extracted buffer), still against the plan's
   30 ns.

REFC undershoot after release at ss
   From the power-down state REFC undershoots to 0.43 V at ss about 80 ns after the release and settles
   about 110 ns after it. The line's recovery couples through the buffers' sinks into VBN by about 1.7 mV,
   which moves the bias's own VBN leg by 5% until 96 ns after the release, while a buffer's tail current
   is settled at 46 ns. The start-up row therefore times the bias current that the buffers receive (the
   tail of buffer CP), 46.25 ns at ss, and the bench prints the supply current's settling (113.3 ns at ss)
   beside it, because the supply current carries the line's slewing, which the wake rows judge. A power-down
   state nearer the line's level would shorten both and has not been tried.

Start-up sense device
   A 0.13 um sense NMOS had a threshold above the settled VBN, so the kick device stayed on and pushed the
   core to 32 uA at tt. The sense NMOS now has L = 0.5 um, like the diode.

Buffer output sink
   The sink ran at 240 uA instead of 120 uA. The sink width was cut to 90 um and the bias resistor raised
   to about 2.9 kOhm.

Buffer phase margin at ff
   With 0.5 pF and 0.6 kOhm of compensation the margin was 51.6 degrees at ff. 0.66 pF and about 0.8 kOhm
   give 59.2 degrees.

Macro
-----

Input step before the delayed clock edge
   The first input-drive bench stepped the source at the clock pin's edge, but the slices' clock lags the
   pin by 0.22 ns at tt and 0.31 ns at ss, so the step reached the comparators before their decision and a
   held edge showed 23 mV of error. The step now comes 0.5 ns after the pin's edge, and each of the three
   line sections is sampled where its own clock reaches 10% of VDD, so the held edges show only the
   kickback (0.003 mV differential at ss with 600 Ohm).

Operating point of the ss wake deck
   With the ladder described as a tree, the wake deck's operating point at ss failed with KLU (singular
   matrix at nodes of the string and its switch), before and after the ladder's sizing changed. Every node
   now has a 1e12 ohm shunt (``rshunt``), which adds a few nA at most. The power-down deck has the same
   shunt and more operating-point iterations (``itl1`` and ``itl6`` of 2000), because in power-down
   several stack nodes are held by leakage alone, and its operating point failed at the slow crossings
   (ss, -40 C, at 1.08 and 1.32 V). With the shunt alone it still failed at 1.32 V once the line
   resistance changed.

The 100 ns wake stretch
   VALID sets the wake time at the late release phase to 64.8 ns plus 20 ns for each VALID cycle after the
   first, so 100 ns needs VALID after two cycles. With VALID after 4, 3 and 2 cycles the ss wake (schematic,
   seed 7, logic images built with those counts) gave 124.8 ns each time, but flagged 0, 1 and 1 codes
   more than 1 code off at the late phase and 1, 1 and 2 at the early phase: the decision made 60 ns after
   the release still read 26 against a settled 29, because the references need 60 to 80 ns to come within
   a code from the drained state. VALID stays at five cycles (144.8 ns), and the stretch row stays missed.

Flip distance of other seeds with the line trim
   ``make seeds`` with the line trim (seeds 1 to 3 at ss, extracted slice) met conversion_span (29, 30 and
   31 codes) and gave no code drop, but the worst flip distance was 3.49 mV for seed 1 and 3.96 mV for
   seed 2, against the 3 mV that flip_distance allows for the sign-off seed, and 2.23 mV for seed 3. The
   slices on REFU flip 1.5 to 4 mV below their bisected trip points and those on REFD up to 1.4 mV above
   theirs, while the slices on REFC lie within about 1.4 mV. The error grows with the shift (REFU of seed 7
   at 22 mV, seed 1 at 38 mV, seed 2 at 62 mV), so in the macro each shifted line gives a few percent less
   shift than in the single-slice bench, which loads the line with the other slices as capacitors only and
   not with their kickback. The line trim moves more slices by larger shifts than the fold did, which
   shows the difference. It is not mended yet and stands in signoff/pending.

   With the six buffers as drawn and the threshold bench's network refitted to them, the sign-off seed's
   worst flip distance at tt rose from 2.38 to 2.84 mV against 3 mV (``signoff sim`` of ramp at tt, the
   sign-off run recorded in the README). The trim there now moves 23 slices against 15, 12 of them onto
   REFU at a shift of 31.4 mV, and REFU's slices 0 to 5 flip 2.3 to 2.8 mV below their bisected trip
   points, the same loss of shift in the macro with more slices kicking the line. At ss and ff the worst
   stays at 2.15 and 2.23 mV.

Figures split by ngspice notes
   ngspice writes its notes on stderr, and with both streams in one file a note split an echoed figure in
   the middle of its line. The tooling keeps stderr in a file of its own and checks both for errors.

Macro run time
   The whole macro took about 2.9 CPU seconds a simulated nanosecond with the sparse solver and reltol of
   1e-4. The default reltol of 1e-3 brings it to about 1.8 s/ns at tt. KLU saved only a tenth at tt, and an
   earlier wake deck stopped with it at tt at 270 ns with a time step too small, so the macro decks first
   kept the sparse solver. At ss that was the wrong choice: the ss ramp and wake ran past 100 and 90 minutes
   in the sign-off. Timed alone (schematic, ngspice on the ss ramp deck of the sign-off run of commit
   ad7ca31, cut to 130 ns), it took 196 CPU seconds with KLU (1.2 s/ns, of which nine tenths is device
   evaluation) while the sparse solver had not finished after 12 minutes, so at ss its matrix work, not the
   devices, set the pace. The macro decks now use KLU at every corner; in ``signoff sim --schematic`` the
   wake decks, 357 ns long, ran through with it at tt, ss and ff in 9 to 11 minutes each, six at once, and
   the sign-off run of commit 98863e0 ran every macro deck through.

Operating point at ss
   The operating point of the bias with six buffers needed source stepping at ss, and with the ladder
   attached it failed, with or without KLU. The buffers hung on the beta multiplier's own diode, so any load
   on VBN (here the solver's gmin on a dozen gates) starved the core toward its zero state, and the start-up
   pull-up, a few nanoamps, was too weak to act. VBN now comes from a copy branch of the core, and the sense
   pull-up gives a microamp or two. The whole macro's operating point at ss went from 300 s by source
   stepping to about 30 s by gmin stepping, and start-up at ss from 75 to 51 ns.

Metastable latches in the operating point
   The first power-down run gave 1.1 mA at ff. Each symmetric SR latch sat at its metastable point in the
   operating point and drew 35 uA, and with the clock stopped nothing moved it. Macro decks now start every
   latch decided with .ic.

Leakage in power-down
   With the latches decided the macro still drew about 31 uA at ff, 1.32 V and 105 C. The off NMOS current
   sources leaked with VBN grounded, 2.9 uA through each buffer's 90 um sink and 0.6 uA through its tail,
   and in the bias the clamped vbp drove about 3 uA through the 80 um core device. Each buffer now has a PD
   input and foot switches under its tail and sink, sized for equal drop per micron so they add no offset,
   and the bias has a foot switch under its resistor. The macro draws 3.0 uA in power-down at ff. The tail
   switch slows start-up at ss from 51 to 58 ns.

Trim
----

Bisection on the second decision
   Each step of a bisection simulated two clock cycles and judged the second decision, 34 ns a step, and
   the bisections of the three trims and the model bench were about half of the sign-off's CPU time. A
   step now judges the first decision after the operating point, 10 ns a step. On six slices at ss (three
   on REFC, three on REFU and REFD, extracted slice) the trip points on REFC came out the same and those on
   the shifted lines 0.0625 mV lower, one step of the near search, at 5.5 CPU seconds a search against 13.

Inner slices never moved
   The first line-choice search scored each single-slice move at the shift pair in use. With shifts near
   2 sigma_OS an inner slice moved toward the centre lands beyond the window's far side, so no such move
   ever scored better and the search ended at the fold. Each move is now scored with its own best shift
   pair, from sums of each threshold's own terms, so one move costs a grid of sums, not a grid of counts.

Moved slices on assumed gains
   The first round of the trim at tt (seed 7, schematic) assumed a gain ratio of 1 for every slice it
   moved. It predicted 25.86 dB and 30 codes, but the moved slices, bisected on their lines at those codes,
   had gain ratios of 0.67 to 1.08 and gave 19.74 dB and 28 codes. The trim now bisects every moved slice
   at its candidate's codes, keeps each bisection by slice, line and codes, searches again with the
   measured gains and takes the best candidate whose moved slices were all bisected at its own codes,
   after at most three rounds. The second round gave 23.83 dB and 30 codes, and the third changed nothing
   (``python3 -m window_adc.trim_flow --corner tt``). The same trim earlier took a moved slice at
   centred + g (R_line - R_C), which is off by (1 - g)(R_C - R_0), a few millivolts for g = 0.6 after 10 mV
   of centring. It now takes t_C + g (R_line - R_0), the form in which the gains are measured.

Centre codes off the common mode
   The first centring chose the REFC code pair by its differential alone and took CP 4 and CN 7, 21 mV
   below VCM in common mode. Because the comparator's threshold follows the reference common mode as well,
   the trimmed trip points then lay up to 5.8 mV from the trim's prediction at tt. The centre codes are
   now split within one code of symmetric about code 16.

Start-up file written by every worker
   Each parallel worker rewrote ngspice's start-up file, and a worker that read it half written started
   without the kit's compiled models. The file is now written once and replaced whole.

Logic never valid on the ramp
   The ramp started the analog part from its settled operating point with PD low, so the logic's registers
   were never cleared and VALID stayed unknown. A short power-down pulse for the logic alone did not help
   either. The counters were cleared only by a falling edge of the synchronised release, and a PD that is
   high from time zero gives the simulator no rising edge, so the release went from unknown to high. Every
   register now takes PD as its asynchronous clear and is also held clear on each edge until the release,
   and the ramp's power-down pulse for the logic spans the first clock edge.

VALID one cycle early at ss
   With VALID four cycles after the release, the wake run at ss flagged one code two codes off the settled
   one, 120 ns after release, because the references were still settling. VALID now rises five cycles after
   the release, which gives a wake time of 140 ns.

A wake bench at zero input
   The wake bench held the input at zero. While PD is high every tap sits at VREF, so the shifted lines wake
   with no shift at all: at zero input the five REFU slices then decide high and the five REFD slices low,
   where settled they decide the other way, and the two errors cancel in n_H. The bench could not see the
   shifts settle. Its input now alternates between +0.7 and -0.7 sigma_OS (plus and minus 20.3 mV) from one
   conversion to the next, and each level has its own settled code. At ss the positive level read 26 against
   a settled 29, 60 ns after the release (schematic, sign-off run of commit 98863e0), which the zero-input
   bench could not have shown.

A wake time from an unsettled tail
   The wake measurement took the median of the last samples as the settled code without checking that the
   samples held it. Given an alternating input as one level, it settled on one of the two codes and gave the
   last sample as the wake time. It now fails unless every sample of the tail lies within 1 code of its
   level's settled code, so a run too short to settle is an error, not a figure.

VALID at the earliest release phase
   VALID counts clock edges, but the references settle in time from the release, so VALID set from a
   release 5 ns after a rising edge would flag codes a cycle early when PD falls just before the
   synchroniser's edge. A second wake bench, ``wake_early``, releases PD 0.2 ns before a rising edge, and
   ``wake`` now releases it 0.2 ns after one, the latest phase. At tt, ss and ff neither flagged a code more
   than 1 code off, with VALID five cycles after the release (schematic, sign-off run of commit 98863e0); at ss the last wrong code came one cycle
   before the first VALID of the earliest phase, so four cycles would not do. Both counts of such codes are
   rows of the project's configuration (``wake_valid_codes``, ``wake_early_valid_codes``, at most 0).

Flip points of moved slices at ff
   On the macro's ramp at ff the slices on REFU flipped up to 8 mV above their bisected trip points and
   those on REFD up to 7 mV below, while the centre slices stayed within about 3.5 mV. The single-slice
   bench drove each line through a fixed 200 ohm. The shifted lines in fact recovered within 0.05 mV before
   each edge. The input lines did not: all 31 comparators kicked VINP and VINN through the 100 ohm driver,
   so the input common mode dipped 37 to 48 mV during integration in the macro against 1.8 mV in the
   single-slice bench, while the reference gates dipped about 13 mV in both. The reference pair was then
   relatively stronger in the macro, which shows only in the moved slices with their large reference
   differential. Decoupling the reference lines alone made it worse (9.5 mV at ff), the inputs alone left
   2.6 mV, and both gave 0.95 mV. One slice that should have
   flipped did not, which stopped the first ramp run at ff, so the ramp reports such a slice with a bound
   in place of a distance. Every reference and input line is now decoupled with MIM capacitance in
   proportion to the slices that it serves (about 0.19 pF a slice, so REFC 4 pF, REFU and REFD 1 pF,
   VINP and VINN 6 pF), so that a clock edge moves every line alike, and each buffer drives its line through
   about 1.1 kOhm of rppd and feeds back from its own output, so that the decoupling adds a zero to its loop
   rather than a pole. The threshold bench now drives each line through a network fitted to the buffer's
   closed-loop output impedance (``buffer_zout_fit``, within 5% from 1 to 300 MHz) with the line and its
   decoupling from ``adc_core`` behind it, and loads it with the other slices. On the schematic at ff the
   flips then came within 0.91 mV (``python3 -m window_adc.ramp --corner ff``, seed 7), and the macro ran
   about 2.5 times faster, with fewer time steps lost to the kickback.

Miller zero of the buffer
   With the isolation resistor and the line decoupling the buffer's margin at ff fell, so the zero resistor
   went from about 0.8 to 1.6 kOhm, which puts the zero in the left half-plane near 150 MHz. The margin is
   59.1 degrees at ff and 61.8 and 63.8 at tt and ss (``refbuf_ac``), against 52.3 before.

Floating buffer output in power-down
   Behind its isolation resistor the buffer's output floated in power-down, and the macro's power-down
   operating point failed at ss. A small PMOS lifts the output to VDD while PD is high. A pull-down instead
   drew 2.4 mA at ff, because the output PMOS stayed on, and a clamp of its gate as well slowed the wake at
   ss by 25 ns. With the output pull-up alone, the second stage's gate n2 can bootstrap above VDD through
   the Miller capacitor, and on the schematic the early release at ss flagged one code two codes off at
   the first VALID; with the extracted slice the sign-off run flagged none. A second pull-up on n2, which
   starts the Miller capacitor near its working charge, was tried on the schematic with the same wake
   figures and is not yet in the design.

Macro run time in CI
   One macro ramp ran 27 minutes on one thread inside a ramp bench of 30 to 34 minutes, which set the wall
   time of the whole sign-off. The ramp now runs in two segments side by side, each from its own operating
   point with three lead cycles that repeat the ramp's own steps before it, so the lines and latches enter
   the segment as on the whole ramp. At ff with seed 7's trim the two segments gave the same flips (worst
   7.903 mV), span (28 codes) and current (1.55 mA) as the single run, in 1,103 CPU seconds against 1,142
   (schematic, ``python3 -m window_adc.ramp --corner ff --trim``, 11 minutes of wall time). On two cores
   the second segment only adds its own operating point and lead cycles, so the ramp is back to one run
   (``--segments`` still splits it where cores are free).

Levels by one DC sweep
   The 32 operating points of the levels run each fall back to gmin stepping (2.5 minutes at ss). A single
   DC sweep of a code source decoded into the pins' bits by behavioural sources took 6.3 minutes at ss and
   returned levels that stepped from -38 to +26 mV a code, so the levels run kept its operating points.
   Because a buffer input draws no DC current, the trim now takes its tables as the model does, from the
   mux run (32 operating points of the ladder alone) and one DC sweep of the seed's six buffers. The two
   routes agree within 0.001 mV at ss and tt, and the levels take 39 CPU seconds at ss against 191
   (``python3 -m window_adc.blocks --levels-check 7``, schematic).

Operating point of the phase-margin bench at ss
   At ss every operating point of ``refbuf_ac`` fell back to gmin stepping under the default sparse solver
   (about 115 s each), and after the select sources were altered every rppd of the lines, the zero resistor
   and the bias passed its vmax on the way. The sign-off run of commit 9dd3b0a spent 29 minutes in this
   bench at ss. The deck now solves with KLU, which still steps gmin but converges at once. The margins
   are unchanged to 0.0001 degree at tt, ss and ff, and the bench takes 43 CPU seconds at ss against 462
   (``signoff sim signoff/adc.toml refbuf_ac``, schematic).

Layout
------

Mean offset of the first slice layout
   The first drawn slice tripped at -8.4 mV at tt with no mismatch, because the wiring loaded the two sides
   of the comparator unequally. Both sides' integration nodes and outputs are now routed alike, the xn track
   is 0.7 um longer than the xp track to match the extra drain capacitance that xp's outer devices see
   beside the dummies, and the tail's wiring couples evenly to the two reference gates. The extracted slice
   trips at -0.04 mV at tt, -1.21 mV at ss and +0.99 mV at ff (``signoff run signoff/slice.toml``).

Resolution after extraction
   The drawn slice carries about 91 fF of wiring, which slowed the 1 mV resolution at ss from 2.21 ns on the
   schematic to 3.45 ns extracted, and to 3.64 ns in the worst of 10 mismatch samples (``signoff sim
   signoff/adc.toml resolve --corner ss_1p08V_m40C --samples 10``). The limit of 4 ns is met with 0.36 ns to
   spare.

Clock coupling into REFCP
   With the extracted slice in the macro, every centre slice flipped 4 to 6 mV late at tt and 6 to 8 mV
   late at ff on the ramp, while the moved slices stayed within 2.5 mV (``signoff sim signoff/adc.toml
   ramp``, seed 7). The tail's clock line ran next to REFCP, which picked up 1.3 fF from it in every slice
   and REFCN none, so each clock edge of the 31 slices lifted REFCP alone, where the single-slice bench saw
   one slice's share. A VSS line on Metal4 now shields the reference lines from the clock line, and the
   coupling from CLK to any reference line is below 0.01 fF a slice. The shield moved the slice's trip
   point without mismatch to -1.57 mV at tt, -1.72 mV at ss and -1.94 mV at ff (``signoff run
   signoff/slice.toml`` in the ``.ci/run`` of commit 824a24c), and with it the flips on the macro's ramp
   came within 1.59, 2.68 and 1.95 mV of the trip points at tt, ss and ff.

Seeded mismatch on extracted devices
   Extraction renumbers the devices, so the seeded draw can't name them by their schematic paths, and the
   tail device is drawn as two fingers. The draw now finds each extracted device by its model, gate, bulk
   and drain-source pair of nets, which extraction keeps, and gives both fingers of the tail the draw of
   their schematic device. The two dummies beside the input pairs match no schematic device and get no
   draw. With the same draws, the extracted trip points of slices 0 to 7 at tt lay -5.8 to +2.0 mV from the
   schematic ones (``window_adc.thresholds`` on both netlists), because the wiring changes how much each
   device's mismatch weighs. The single-slice bench and the macro both take the extracted netlist, so
   they still see the same offsets.

Drawn buffer and the bias start-up
   With the drawn buffer in the macro's configuration, the tail current at ss took 105.2 ns to stay within
   5% against 46.25 ns on the schematic, so bias_startup missed its 100 ns (``signoff sim`` of bias_start,
   extracted buffer). While the lines recover after the release, the six outputs' gate-drain capacitance
   feeds charge into VBN for about 25 ns, far longer than the 6 ns time constant of a VBN leg at the core
   current, so the tails follow it: +3.9% on the schematic and +5.2% drawn, at the edge of the band. The
   drawn buffer adds 2.0 fF between OUT and VBN, 1.7 fF of it inside the sink xm7 (its Metal1 drain strips
   beside nine poly gates), so no routing removes it. A MIM capacitor on VBN of 1.35 or 2.7 pF slowed VBN's
   own start and gave 149 and 168 ns. The VBN leg now carries four times the core current (xmb5 32/1 um
   and xmb6 80/0.5 um), which cuts its impedance fourfold. With the drawn buffer the row is 21.1, 29.45 and
   16.95 ns at tt, ss and ff, and the tail's largest excursion after settling (``tail_peak_pct``) is +1.0,
   -2.1 and -1.0%. The leg costs 64, 39 and 100 uA more at tt, ss and ff.

Peak deviation of the tail
   Taken from the tail current's first entry into its band, the largest deviation is the entry value itself
   wherever the current decays into the band (4.9% at tt and ss), and at ff the start-up edge passes through
   the band on its way up, so the figure read +107% (bias_start on the extracted buffer, ``signoff sim``
   at each corner). bias_start takes the peak from the tail's first turn inside the band instead, and
   prints 100 when the tail never turns there or the start already failed.

Output device in the mirror's fingers
   The output device xm6 was drawn in three 8 um fingers, ratioed 12 to 1 to the mirror's single 2 um
   finger, so the ratio carried narrow-width error. It is now twelve 2 um fingers in the schematic and the
   drawing, with an N-well tie beside it, and the input pair has a substrate ring of its own against the
   comparators' substrate noise. Without mismatch the buffer's largest offset over the ladder range moved
   from 0.12, 0.63 and 0.84 mV at tt, ss and ff to 0.36, 0.36 and 1.61 mV, the drawn buffer within 0.1 uV of
   its schematic (``signoff sim`` of refbuf_dc with and without ``--schematic``). The narrow-width
   difference had partly cancelled the sink's own ratio error: the sinks carry 123, 72 and 192 uA against
   12 times the mirror's 10.8, 5.6 and 18.4 uA. The trim takes each buffer's offset from the simulated
   levels, so it is left as it is. Over 10 mismatch samples at ss the drawn buffer's worst offset is 3.19 mV
   against 5 (buffer_offset).

Buffer network of the threshold bench
   With the buffer drawn and VBN stiffened, the threshold bench's fitted network missed the buffer's
   closed-loop output impedance by 12.8, 14.7 and 11.1% at tt, ss and ff (``signoff sim`` of kick_zout on
   the extracted buffer, buffer_zout_fit at most 10%). Against the drawn buffer with the old leg it had missed by 10.0, 11.2 and 9.3%, and the
   stiffer VBN raised the impedance near 300 MHz by about 20%, because a soft VBN had let the sinks' gates
   follow the output. window_adc/zout_fit.py now refits the five elements to kick_zout's impedance by least
   relative error, and the fit is within 0.63, 1.33 and 0.41% (the sign-off run of commit ba47a09, extracted
   buffer).

Logic
-----

Icarus count of ones
   In a testbench, ``$countones`` on an array element gave a wrong count in about half the runs of one
   image. The RTL sums with a plain adder tree and does not use it.

Asynchronous clear lost in synthesis
   Every register of the logic tested PD and the synchronised release in one condition (``pd ||
   !running``) under an event list of the clock and PD. Icarus simulated it as intended, but Yosys could
   not match the condition to the PD edge, so neither of its frontends synthesised the logic. Its Verilog
   frontend stopped with "Multiple edge sensitive events found for this signal" and read_slang with
   "condition cannot be matched to any signal from the event list". Each register now tests PD alone and
   then the release in an ``else if``, which simulates the same for every input, unknown ones included.
   The ports, the 1.5-cycle latency and the VALID timing are unchanged, and the logic testbench and the
   reset test pass on it (``make logic-bench``, ``make logic-reset``).

Model
-----

Selector devices in the thresholds
   The model first followed the comparator's own devices only. One sensitivity run of every selector and
   SR latch device, each delvto and factuo stepped by 1 sigma of its own draw and bisected to 0.005 mV on
   REFC and REFU (extracted slice at ss, ``python3 -m window_adc.blocks --corner ss --device-check`` with
   ``SLICE_NETLIST``), showed that the transmission gates of the selected line move the trip point by up to
   0.99 mV (the REFU PMOS) and 0.93 and 0.88 mV (the two REFC PMOS). The kickback at each clock edge
   recovers through these gates, so a gate's mismatch leaves REFP and REFN apart at the decision. The select
   decode and the SR latch moved it by 0.012 mV at most. The model now follows the comparator's 16 devices
   and the selector's 12 transmission gates, each gate on its own line only, and leaves the decode and the
   latch out.

Thresholds from single-device shifts
   The first-order sum of the bisected 1 sigma shifts missed the bisected trip points of seed 1 on REFC by
   6.2 mV rms and by 22.3 mV at worst (slice 5). The input and reference pairs work in moderate inversion at
   ss (I_D/g_m of 56 mV), so their draws interact, and a pair whose two devices are both weak lets the other
   pair's imbalance weigh more. The model now balances the currents of the two pairs through the pair
   device's own I(V_GS) at the integration operating point, with each pair device's factors fitted so that
   every single-device shift comes back exactly, and adds every other device as the current of its own
   shift. The same check gives 1.09 mV rms and 3.3 mV at worst (slice 13), and seed 7's sigma_OS comes to
   27.27 mV against 27.3 mV from the transistor trim in the sign-off run of commit 824a24c. Figures from ``signoff sim signoff/adc.toml model
   --corner ss_1p08V_m40C`` (extracted slice).

Reference tables for 50 seeds
   The trim's levels run, 32 operating points of the ladder with six buffers, takes about 120 s at ss, so 50
   seeds would cost 100 CPU minutes. The model steps the ladder's six muxes through their codes once at DC
   (about 25 s at ss), which gives every code's tap as the muxes are wired, and sweeps the six buffers of 13
   seeds at a time over the ladder's range in one DC sweep (about 15 s a run). Both are exact at DC because
   a buffer input draws no current. For seed 1 at ss the tables agreed with the levels run within 0.001 mV
   (``python3 -m window_adc.blocks --corner ss --levels-check 1``, run on the string taps before the muxes
   were added to the deck). An earlier version read the string taps and mapped codes to taps in Python, so
   a wiring slip in a mux would have escaped the model.

Comparator noise at an operating point
   With the clock high, the comparator's operating point is the end of a decision, with the integration
   nodes at 6 mV and the pairs in triode at 0.15 uA, so .noise there describes no integration. The noise
   deck holds the integration nodes at 3/4 VDD through zero-volt sources and takes the difference of their
   currents as its output, which runs the pairs at their integrating current (4.2 uA a node). The
   input-referred density, about 50 nV/rtHz white with flicker below a few MHz, is weighted by the sinc
   response of an integration that ends when the integration nodes' common mode reaches VDD/2 (0.68 ns on
   the extracted slice at ss). That gives 1.13 mV rms, an estimate that errs high because the gain keeps
   building until the latch PMOS turn on.

SNDR yield at ss
   The model's 50 seeds at ss (``signoff sim signoff/adc.toml model --corner ss_1p08V_m40C``, blocks from
   the extracted slice and the schematic bias, ladder and buffers, 1.13 mV of estimated noise) reach 19 dB
   in 11 seeds with the plain fold (median 17.86 dB), 35 with the INL search (20.51 dB) and 37 with the SNDR
   search (20.51 dB), against 45 for the specification's row. With every slice on REFC, 8 seeds pass
   (17.11 dB), so the technique gains 3.40 dB in the median and meets the stretch row. The bench took 236 s
   of wall time and 849 CPU seconds with four ngspice runs at once.

   On ideal Gaussian thresholds (sigma 27 mV, ideal ladder, the same noise) the SNDR search passed in 45
   and 43 seeds of two sets of 50. Two diagnostics on the bench's own thresholds, evaluated with ideal ladder tables
   (where the searched trim passes 39 seeds), show where the rest goes. Without noise 40 seeds pass, and
   with every gain ratio set to 1 41 pass. The gain ratios g_ref/g_in of the moved slices range from 0.6
   to 1.8 within a seed, because the pairs of a slice with a large offset work far from balance in
   moderate inversion, and the trip points' distribution is not Gaussian in its tails. Three attempts
   were made, each evaluated on the same thresholds and gains with ideal ladder tables:

   #. The searched trim also chose how many slices move each way (3 to 7, with the window still set by the
      16% and 84% points). 38 seeds passed, median 21.09 dB. The extra freedom let more shift pairs reach
      30 codes, which the span target then demanded. Not kept.
   #. The searched trim aimed at 28 codes only, without the two codes of margin. 42 seeds passed, median
      21.45 dB. Not kept, because the macro's flips lie up to 2.7 mV from the bisected trip points, so a
      trim at exactly 28 codes can give 27 on the transistors' ramp and miss conversion_span.
   #. A ladder step of 1 mV in place of 2 mV, for finer shifts over half the range. 38 seeds passed,
      median 20.72 dB.

   The row stood open at 37 seeds, and the note then blamed the gain ratios, but by the diagnostics above
   they were worth two to four seeds. The fold itself was the limit: it always moves exactly the five
   lowest and five highest slices, so a seed whose thresholds crowd just inside the window keeps its
   random INL. On ideal thresholds (spread of gain ratios 0.25, 1.13 mV of noise) the fold with searched
   shifts passed in 83.5% of seeds, and a search over each slice's line in 97 to 98%. The default trim now
   chooses each slice's line as well (``--method line``): the outer slices still move toward the centre,
   an inner slice may move toward the centre too, and single-slice changes alternate with the grid of
   shift pairs. At ss the model bench gives 50 seeds of 50 at 19 dB, median 22.69 dB, with 38 for the
   fold with searched shifts (sign-off run of commit 6d9bae2, extracted slice). On the transistors the trim
   moved 11 to 15 slices of seeds 1, 2, 3 and 7 by shifts of 0.6 to 2 sigma_OS, where the technique moves
   ten by two sigma_OS.

Model thresholds on three lines
   The balance had been checked on seed 1 on REFC only, while the SNDR rests on the thresholds on REFU and
   REFD and the gain ratios that follow from them. The bench now bisects the sign-off seed's 31 slices on
   all three lines at its own trim codes, each near the balance's prediction, with a slice's three lines in
   one ngspice run (the selects are altered between the searches). On the schematic at ss the balance came
   within 0.98 mV rms of the 93 bisected trip points (0.85, 0.81 and 1.22 mV on REFC, REFU and REFD, worst
   2.78 mV on slice 8 on REFD), where a first-order sum of single-device shifts misses by 4.24 mV rms. The
   sign-off run of commit 6d9bae2 on the extracted slice gives 1.03 mV rms (0.89, 0.92 and 1.25 mV, worst 2.53 mV on slice 0 on REFD).

Reversed shift taps as a planted fault
   A ladder whose UP and DN muxes list the taps from the top down leaves REFU and REFD near plus and minus
   62 mV for every code. The model bench reads the tables through the muxes, and with that slip its median
   SNDR at ss fell from 20.51 to 18.08 dB and its yield from 37 to 18 seeds (``signoff sim`` of the model
   bench on a patched copy). The project row sndr_median, the median SNDR of the 50 seeds at ss with the
   searched trim of at least 19 dB, caught it while the yield row was open, but its rerun cost a second
   model bench (700 to 860 CPU seconds) in every sign-off. The fault is now aimed at the short bench
   ``model_ladder``, which reads the model's taps through the muxes as the model bench does (45 CPU
   seconds at ss) and prints the reach and least step of the shifted lines. On the product REFU and REFD
   reach 122.0 mV toward the centre at ss in steps of at least 1.97 mV, and with the reversed taps they
   reach 63.0 mV and step by -1.97 mV (``python3 -m window_adc.model_ladder --corner ss`` on a patched
   copy), so the project row model_shift_reach (at least 80 mV, twice the widest sigma_OS of the
   specification) catches it.

Re-quantization
---------------

Table entries next to far thresholds
   The table takes entry n as the midpoint of the sorted trimmed thresholds t(n) and t(n + 1). After the
   line trim 46 of the model's 50 seeds at ss keep one to four thresholds beyond the window, where they
   cost n_H nothing, but the midpoint next to such a threshold places a whole code many LSB from the
   inputs that reach it inside the window. With RQ, 38 seeds of 50 reach 19 dB against 50 for n_H, while
   the median rises from 22.69 to 22.75 dB and the median INL falls from 0.75 to 0.61 LSB (``signoff sim``
   of the model bench at ss); seed 6 falls from 22.37 to 11.67 dB. Clamping the thresholds to the median
   plus and minus (sigma_OS + LSB/2) before the midpoints gave 50 seeds, a median of 24.26 dB and an INL of
   0.54 LSB on the same seeds, computed from that run's tables outside the bench. The table keeps the
   midpoint rule of the plan for now.

Table read and load count
   A table read written as a part-select with a variable offset synthesised to 2,509 cells in Yosys,
   against 1,228 for the same read from a packed array indexed by NH, so the logic reads the packed array.
   The load's bit count stops one past 288, because a 9-bit count would wrap from an 800-bit load back to a
   whole one.

RQ_VALID over the ramp's first cycles
   The first ramp run with the table preset failed its own check, because RQ_VALID was low on the first two
   of the 40 cycles (tt, ``python3 -m window_adc.ramp --trim``): VALID comes up in the fifth cycle after the
   logic's release and RQ_VALID one cycle later, while the ramp began after three lead cycles. The ramp now
   has five lead cycles, so RQ_VALID is high on every cycle of the ramp. The same run gave RQ equal to the
   table's entry of n_H on every valid cycle.

Table file in the co-simulation
   ngspice's d_cosim hands extra sim_args to the Icarus image, so the macro decks preset the table through
   the plusarg +rq_table. Its path must start with ``./``, because ngspice reads ``=name`` in a model line as
   a parameter and stops.

CI time
-------

Model ladder bench without its bias
   In the 8-core sign-off run of the working tree before commit 6d9bae2 the model_ladder bench stopped on
   an unknown subcircuit, because its levels deck instantiates the bias while its cell list named only the
   ladder, so its two rows had no figure and the ladder fault was reported as failing without the fault
   too. The bench now lists the bias and the ladder; at ss it gave a reach of 122.0 mV and a least step of
   1.97 mV (schematic).

Sign-off on two cores
   The sign-off must finish within 90 minutes pinned to two cores, and the pinned ``.ci/run`` of 9dd3b0a
   took 140.8 minutes and 275 CPU minutes. On 8 cores the same work had taken 163 to 178 CPU minutes, and
   a sign-off run of the line trim 186, in which the ramp's macro run took 1377 to 1652 CPU seconds a
   corner. Run alone on its cores (``signoff sim`` at ss, extracted slice in schematic blocks), the same
   ramp bench at ss took 870 CPU seconds in all (its macro run
   692), a wake run at ss 313 and the model bench 357 with one ngspice run at a time, so most of that time
   came from runs sharing cores and memory. A wake deck cut at 120 ns took 74 CPU seconds a run with two
   runs on two cores, 83 with four on two cores and 82 with eight on eight. signoff gives each bench one
   core and runs as many benches at once as there are cores, but the ramp and model benches started three
   and four ngspice runs of their own, and the bisections as many as ``os.cpu_count()`` reports, which
   ignores the affinity. Under signoff a bench now runs at most half its cores in parallel (one on two
   cores), and outside it every core. The ``.ci/run`` of commit 6d9bae2 pinned to two cores then took 43.5
   minutes and 86.1 CPU minutes, where the ramp's macro run took 616 to 739 CPU seconds a corner. With the
   re-quantizer, the drawn buffer's own sign-off and two more lead cycles on the ramp, that of commit a2029df
   took 46.4 minutes and 91.8 CPU minutes. With the six buffers as drawn in every macro bench, that of
   commit ba47a09 took 61.1 minutes and 118.2 CPU minutes, where the ramp's macro run took 803 to 947 CPU
   seconds a corner and the model bench 586.

Run time of the macro decks
   The whole macro holds about 2,700 PSP devices. Its decks use ngspice's KLU solver at a relative
   tolerance of 1e-3; at tt the ramp at 1e-4 gave the same decision of every slice in every cycle
   (schematic, seed 7). In the ``.ci/run`` of commit 6d9bae2 pinned to two cores the macro part of the
   ramp bench took 684, 739 and 616 CPU seconds at tt, ss and ff, each ramp bench with its trim 13 to 16
   minutes, a wake run 225 to 311 s and the model bench 359 s.

Trapezoidal integration in the macro decks
   The macro's time goes almost all into loading the PSP devices (98 of 115 s in a wake run), so the count
   of Newton iterations sets it. The ramp deck at ss (extracted slice, from ``signoff sim``) with ``method=trap`` in place of gear took 31,653
   iterations against 40,036 (591 against 740 CPU seconds) and gave the same decision of every slice in
   every cycle and the same n_H. With trap and a largest step of 0.5 ns two decisions changed, and a
   larger ``trtol`` changed nothing. Trap was tried at ss on one deck only, and gear is the integration
   that keeps the kit's devices out of "timestep too small", so the decks keep gear while the budget is
   met without it.
