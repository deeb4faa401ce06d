Offset window ADC datasheet
===========================

The macro is a 5-bit stochastic flash window ADC in IHP SG13G2 with sg13_lv devices at 1.2 V. It converts the
differential error voltage of a buck converter, VINP - VINN, at 50 MS/s within a window of plus and minus
sigma_OS around zero, and gives n_H, the number of its 31 comparators that decide high (0 to 31). The
comparators are minimum-length StrongARM latches without a preamplifier, and their own random offsets are
the thresholds, so n_H follows the offsets' cumulative distribution ("An offset distribution modification
technique of stochastic flash ADC", Section 2, Eq. (1)). After a foreground trim, every comparator whose
threshold lies beyond plus or minus sigma_OS is switched to a reference shifted toward the centre, which
flattens the threshold density across the window (the same paper, Sections 2 and 3). Between light-load
bursts you can put the macro into power-down, and it returns valid codes within 200 ns of waking.

The macro contains a constant-gm bias with start-up, an rppd resistor-string ladder fed from VREF with six
5-bit tap muxes, six unity-gain buffers driving the three differential reference lines (REFC, REFU and
REFD), a clock driver, 31 slices (reference selector, comparator and SR latch) and the output logic, a
pipelined Wallace-tree ones adder with a VALID flag.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Pin
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply and ground
   * - VREF
     - input
     - reference, 0.9 V, which feeds only the ladder's string
   * - VINP, VINN
     - input
     - differential input at a common mode of 0.6 V, 6.0 pF a line at tt (5.4 pF at ff, 6.6 pF at ss),
       to be driven through 600 Ohm or less a line (see Input drive)
   * - CLK
     - input
     - 50 MHz clock; the comparators precharge while CLK is low and evaluate while it is high
   * - PD
     - input
     - power-down, active high, and the asynchronous reset of the logic
   * - SEL[61:0]
     - input
     - reference of slice k on bits 2k+1 and 2k: 00 REFC, 01 REFU, 10 REFD, 11 REFC
   * - CODE_CP, CODE_CN, CODE_UP, CODE_UN, CODE_DP, CODE_DN [4:0]
     - input
     - ladder tap of each buffer input
   * - NH[4:0]
     - output
     - n_H, the count of comparators that decided high, registered
   * - VALID
     - output
     - high when NH holds a settled conversion, low in power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Range
   * - Supply VDDA
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - VREF
     - 0.9 V (the benches drive it through 10 ohm)
   * - Input common mode
     - 0.6 V
   * - Clock
     - 50 MHz
   * - Window
     - plus and minus sigma_OS, with sigma_OS from 20 to 40 mV

The macro is signed off at three corners: typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case
resistors and capacitors) and fast (ff, 1.32 V, 105 C, best-case resistors and capacitors). The crossings of
these ranges that the corners leave out are covered by one run of each block's shortest bench, which is
reported in "Range crossings".

Conversion
----------

Comparator k decides high when (VINP - VINN) - (REFkP - REFkN) exceeds its own offset, so its threshold is
the differential reference of its line plus its offset. Each comparator must resolve within 4 ns of the
rising CLK edge, and its SR latch holds the decision until the next rising edge. The logic captures the
decisions on the falling edge, sums them in an adder pipelined once, and registers NH on the second rising
edge after the deciding edge, so the latency is 1.5 cycles from the capture (30 ns at 50 MHz).

NH changes on the rising edge of CLK, so sample it away from that edge (the benches sample it a quarter
period later). A code is usable only while VALID is high.

Trim
----

The thresholds are random, so every macro must be trimmed once before use. The trim programs the six ladder
codes and the 62 select bits, and these must be held steady while the macro converts. Every bench holds
them static, and changing them during conversion has not been simulated.

The ladder's taps lie at VCM + (k - 32) x 2 mV, with VCM = 2/3 VREF. Each tap mux reaches its own 32 of the
65 taps, so every line has the full range at the 2 mV pitch:

.. list-table::
   :header-rows: 1

   * - Buffer inputs
     - Code c (0 to 31) selects tap
     - Tap voltage
     - Range
   * - CP, CN
     - 16 + c
     - VCM - 32 mV + 2c mV
     - VCM - 32 mV to VCM + 30 mV
   * - UP, DN
     - 32 + c
     - VCM + 2c mV
     - VCM to VCM + 62 mV
   * - UN, DP
     - 32 - c
     - VCM - 2c mV
     - VCM to VCM - 62 mV

UN and DP count away from VCM, so on both shifted lines a larger code is a larger shift: REFU is
2 (c_UP + c_UN) mV, REFD is -2 (c_DP + c_DN) mV and REFC is 2 (c_CP - c_CN) mV.

The trim runs in this order:

#. With every slice on REFC, find each slice's trip point (``make thresholds CORNER=ss SEED=7`` bisects it
   to 0.1 mV in a single-slice bench with the seed's mismatch).
#. Sort the 31 trip points t(1) to t(31) and centre the median t(16) with the REFC codes. The CP and CN
   codes are split within one code of symmetric about code 16, because the threshold also follows the
   reference common mode.
#. Set the window from the 16% and 84% points: the input for 16% high outputs lies between t(5) and t(6)
   and the input for 84% between t(26) and t(27), and sigma_OS is half their distance.
#. Move the five lowest slices to REFU (SEL 01) and the five highest to REFD (SEL 10), as the technique
   states. The default trim (``--method line``) then goes further than "An offset distribution
   modification technique of stochastic flash ADC", Section 2: a slice inside the window may move toward
   the centre as well, and single-slice line changes alternate with a search over every pair of REFU and
   REFD codes until nothing improves. The figure is the SNDR of a sine of amplitude sigma_OS about the
   median, computed from the trip points. The search keeps at least 28 codes on the ramp across plus and
   minus sigma_OS (30 where the trip points allow) and keeps the trimmed median within one ladder step of
   the centre. The plain fold (``--method plain``) shifts each line by the distance between the 16% and
   84% inputs, and the fold with searched shifts (``--method searched``) searches the codes for the five
   and five alone.
#. Bisect every moved slice on its own line through its own selector at the chosen codes, because a
   reference step moves a trip point by the step times g_ref/g_in, not by the step itself, and search
   again with the measured gain ratios. Each bisection is kept by slice, line and codes, a choice is
   scored only with trip points measured at its own codes, and after at most three rounds the best choice
   whose moved slices were all bisected at its codes is taken.

``make trim CORNER=ss SEED=7`` runs these steps. It reads every line's level at each code from a
simulation of the ladder and buffers at that corner. ``make ramp`` then runs the whole trimmed macro, with
the logic co-simulated, on a 40-cycle ramp across plus and minus sigma_OS.

Power-down and wake-up
----------------------

While PD is high, every bias gate is clamped to its rail, the ladder's bottom switch is open so that every
tap sits at VREF and no string current flows, the buffers are switched off at their feet with their
outputs pulled up, and the clock driver is gated. The logic holds every register clear and VALID low. The
power-down current is specified with the clock stopped, and that is how it is simulated.

To put the macro to sleep and wake it:

#. Raise PD. NH and VALID clear at once, asynchronously.
#. Stop CLK if you want the specified power-down current. The codes and select bits must stay as trimmed.
#. Restart CLK, then lower PD at any phase of the clock. The release is synchronised to CLK in two stages.
#. Wait for VALID, which rises five cycles after the synchronised release. In the wake benches no code
   flagged valid was more than 1 code off the settled code (rows ``wake_valid_codes`` and
   ``wake_early_valid_codes``).

The wake time is measured from the release of PD to the first valid code after which every code stays
within 1 code of the settled code. The wake benches start from the power-down steady state (taps at VREF,
bias gates at their rails, every buffer output and reference line at VDD, which the bench checks before
the release), with the input alternating between +0.7 and -0.7
sigma_OS from one conversion to the next, and release PD just after a rising edge (``wake``, the longest
wake time) and just before one (``wake_early``, where VALID comes soonest). The count of five cycles is the
RTL parameter VALID_CYCLES. A smaller count flags unsettled codes, as "Design notes", section Macro,
records.

Input drive
-----------

The macro has no track-and-hold, so the comparators sample VINP and VINN directly at the rising edge of
CLK, and each edge kicks the input lines. Drive each line through 600 Ohm or less. A step of the whole
window (60 mV) made just after a decision then settles to within 1 mV by the next decision, and the
kickback of the 31 comparators has recovered by then:

.. list-table::
   :header-rows: 1

   * - Corner
     - Input capacitance a line
     - Error at the next decision, 600 Ohm
     - Error, 700 Ohm
   * - tt
     - 6.03 pF
     - 0.39 mV
     - 0.77 mV
   * - ss
     - 6.63 pF
     - 0.60 mV
     - 1.12 mV
   * - ff
     - 5.43 pF
     - 0.23 mV
     - 0.48 mV

The largest impedance that meets 1 mV is about 680 Ohm at ss, where the lines carry the most capacitance.
The figures come from the whole macro on the schematic with seed 7's mismatch
(``python3 -m window_adc.input_drive --ohms 700 600`` at each corner), and the row ``input_settling``
holds the 600 Ohm figure at ss in every sign-off (0.65 mV with the extracted slice in the sign-off run of
commit 6d9bae2). The threshold and ramp benches drive both inputs through
600 Ohm, and ``make ramp-unequal`` runs the ramp with 600 Ohm on VINP and 100 Ohm on VINN.

Process and mismatch
--------------------

The macro uses the IHP SG13G2 open PDK in the release whose changelog is dated 2024-10-14, with its
sg13_lv MOS devices, rppd resistors and MIM capacitors. Every simulation that depends on the thresholds
takes the same seeded draw of each device's threshold shift and current-factor error, with sigmas from the
kit's Pelgrom coefficients (sg13g2_moslv_mismatch.lib of that release) over the square root of the device
area:

.. list-table::
   :header-rows: 1

   * - Device
     - Threshold (delvto)
     - Current factor (factuo)
   * - sg13_lv_nmos
     - 3.9 mV um
     - 0.5% um
   * - sg13_lv_pmos
     - 2.2 mV um
     - 0.33% um

The sign-off runs use seed 7. Rows that sample the kit's own mismatch (the mismatch rows below) do not take
the seeded draw.

Results
-------

Every row below is one of the specification's limits, except the rows marked "project", which the design
adds. A stretch row is printed and gates nothing. The column From says whether a figure comes from the
schematic, the extracted slice, the model or the logic. In every macro bench the 31 slices are the drawn
and extracted slice (capacitance only) and the other blocks are schematics.

.. include:: datasheet_rows.rst

Plots
-----

.. include:: datasheet_plots.rst

.. figure:: slice_layout.png
   :alt: slice layout

   The slice as drawn by layout/slice.py, 10.00 by 30.46 um, pictured by layout/plot.py with the Metal4 and
   Metal5 lines across the cell hidden (``make doc/slice_layout.png`` on the layout that is signed off).
