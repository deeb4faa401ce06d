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
pipelined Wallace-tree ones adder with a VALID flag and a re-quantization table that maps n_H to RQ.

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
   * - RQ[8:0]
     - output
     - re-quantized code of NH from the table, two's complement in LSB/8 about the trimmed median, one
       cycle after NH, and 0 while RQ_VALID is low
   * - RQ_VALID
     - output
     - high when RQ holds a code: a whole table loaded, no load running and VALID high
   * - RQ_LOAD, RQ_DATA
     - input
     - serial load of the table on the rising CLK edges while RQ_LOAD is high (see Re-quantization)
   * - RST
     - input
     - asynchronous reset of the table's load state, active high; PD leaves the table as it is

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

In the sign-off run of commit ba47a09 (seed 7, extracted slices and buffers in schematic blocks) the trim
gave the results below. The gain ratio is the shift of a moved slice's trip point over its line's shift.
The ramp drives both inputs through 600 Ohm and had no code decrease at any corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma_OS
     - Slices moved
     - Gain ratios
     - Ramp current
   * - tt_1p20V_27C
     - 30.9 mV
     - 23
     - 0.69 to 1.11
     - 1.09 mA
   * - ss_1p08V_m40C
     - 27.3 mV
     - 14
     - 0.59 to 1.36
     - 0.67 mA
   * - ff_1p32V_105C
     - 33.1 mV
     - 13
     - 0.81 to 1.09
     - 1.69 mA

The ramp bench also prints each slice's flip distance and the noiseless model's n_H on the same ramp,
taken from the bisected trip points on REFC, the simulated line levels and the measured gain ratios. With
600 Ohm on VINP and 100 Ohm on VINN (``make ramp-unequal CORNER=tt`` on the extracted slice and the
buffer's schematic, tree of commit af4e9e4, outside sign-off) the ramp at tt kept 30 codes with no code
drop, a worst flip distance of 1.16 mV and 1.03 mA.

Model
-----

window_adc/model.py computes n_H from the comparators' own trip points: comparator k decides high when the
input, less its line's reference differential times its gain ratio g_ref/g_in, exceeds its trip point
plus noise. The model bench (``model``, at ss) simulates its parameters at the corner: each slice device's
shift of the trip point on the three lines (the extracted slice), the pair device's current against its
gate, the ladder's taps through its muxes and every seed's six buffers at DC, and the comparator's noise,
1.13 mV rms at ss, an estimate from .noise, because ngspice has no periodic noise analysis. A seed's trip
points then follow from its own draw through a balance of the two pairs' currents. The bench checks that
balance on the sign-off seed: it bisects seed 7's 31 slices on REFC, REFU and REFD at the seed's own trim
codes, and the balance lies within 1.09 mV rms of the 93 trip points (row model_threshold_rms, at
most 1.5 mV). The figures of this section come from the model bench in the sign-off run of commit ba47a09,
with its blocks simulated on the extracted slice and buffer. For each of the fixed seeds 1 to 50 the bench runs the same trims as the transistors and
gives the SNDR of a 1.013 MHz sine of amplitude sigma_OS, coherently sampled at 50 MS/s, with noise:

.. list-table::
   :header-rows: 1

   * - trim at ss (model)
     - seeds of 50 at 19 dB or more
     - median SNDR
   * - one reference, every slice on REFC
     - 8
     - 17.11 dB
   * - plain fold, shifts of 2 sigma_OS
     - 11
     - 17.87 dB
   * - fold of five and five, searched shifts
     - 38
     - 21.07 dB
   * - line trim (the default)
     - 50
     - 22.75 dB

The default trim extends the technique of "An offset distribution modification technique of stochastic
flash ADC", Section 2. The outer slices still move toward the centre, but an inner slice may move toward
the centre too where that raises the sine's SNDR, and single-slice line changes alternate with a search
over the REFU and REFD codes, keeping the span's aim of 30 codes, its floor of 28 and the trimmed median
within one ladder step of the centre. On the transistors it moved 11 to 15 slices of seeds 1, 2, 3 and 7
at ss, by shifts of 0.6 to 2 sigma_OS, where the fold moves ten by about two. The fold with searched shifts passes in 38 seeds, short of the 45
that sndr_yield asks for, because it always moves exactly the five lowest and five highest slices, so a
seed whose thresholds crowd just inside the window keeps its random INL ("Design notes", section Model).
``make sndr SEEDS=50`` runs the same bench outside sign-off with a line for each seed.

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

Re-quantization
---------------

RQ is n_H mapped through a table of 32 entries of 9 bits, a two's-complement code of the input about the
trimmed median in units of LSB/8, where the LSB is 2 sigma_OS / 31 (plus and minus 32 LSB). The trim
writes entry n as the midpoint of the sorted trimmed thresholds t(n) and t(n + 1), entries 0 and 31 half
a mean step beyond the outermost thresholds, and saturates an entry beyond the range. ``make trim`` writes
the entries into trim.json and as rq_table.hex, one line an entry with three hex digits, entry 0 first.

To load the table, hold RQ_LOAD high for exactly 288 rising CLK edges and shift in the entries on RQ_DATA,
entry 0 first and each entry MSB first. RQ_LOAD and RQ_DATA must change 0 to 4 ns after a rising edge.

.. list-table::
   :header-rows: 1

   * - Rising CLK edge
     - Event
   * - 1
     - RQ_LOAD seen high: bit 1 (entry 0, bit 8) is taken and RQ_VALID falls
   * - 2 to 288
     - bits 2 to 288; bit k is entry (k - 1) div 9, bit 8 - (k - 1) mod 9
   * - 289
     - RQ_LOAD seen low after exactly 288 bits: the table counts as loaded
   * - 290
     - first valid RQ (with VALID high), the entry of the NH of the cycle before

A load that is cut short, runs past 288 bits or is stopped by PD leaves RQ_VALID low until a whole load.
RST clears the load state. PD clears RQ and RQ_VALID but leaves the table loaded, so a burst wakes without
a reload, and RQ_VALID follows VALID one cycle later.

The model bench gives these figures for the 50 seeds at ss with the line trim and noise (sign-off run of
commit ba47a09, model with the extracted cells' block runs):

.. list-table::
   :header-rows: 1

   * - Figure (median of 50 seeds)
     - n_H
     - RQ
   * - SNDR at an amplitude of sigma_OS
     - 22.75 dB
     - 22.23 dB
   * - Seeds at 19 dB or more
     - 50
     - 35
   * - SNDR without noise
     - 23.59 dB
     - 23.73 dB
   * - SNDR at 0.5, 0.3 and 0.1 sigma_OS
     - 17.31, 13.57, 6.18 dB
     - 18.45, 13.90, 5.38 dB
   * - rms INL of a uniform ramp across the window
     - 0.74 LSB
     - 0.64 LSB

RQ gains little, because the comparators' noise limits the code. The midpoint rule also misplaces the
outer codes of a seed whose thresholds lie beyond the window, so fewer seeds pass with RQ than with n_H
("Design notes", section Re-quantization). On the transistors' ramp of the same run, where the logic in
the co-simulation holds the trim's table, RQ matched the table's entry of n_H in every cycle at every
corner, and its rms INL was 0.64, 0.64 and 0.72 LSB at tt, ss and ff against 0.86, 0.82 and 0.70 LSB for
n_H.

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

Mismatch by seed
~~~~~~~~~~~~~~~~

The thresholds are the comparators' own offsets, so every simulation that depends on them uses one draw.
``window_adc.mismatch`` draws, for a seed and a device path relative to its slice or buffer
(``slice5/xcmp.xm1``), a threshold shift and a current-factor error from the kit's Pelgrom coefficients and
writes them as ``alter`` lines of delvto and factuo. The coefficients are those of the kit's
sg13g2_moslv_mismatch.lib (3.9 mV um and 0.5% um for sg13_lv_nmos, 2.2 mV um and 0.33% um for
sg13_lv_pmos) in the release whose changelog is dated 2024-10-14, and the thresholds follow them. The
single-slice benches and the macro name slice k alike, so both see the same offsets, and the ramp bench
prints for every slice the distance between its flip point on the ramp and its bisected trip point.

Extraction renumbers the slice's devices and draws the tail in two fingers, so on an extracted slice the
draw finds each device by its model and terminal nets (gate, bulk and the drain-source pair, which
extraction keeps) and gives both fingers their schematic device's draw. The two dummies get none. The
draw reads the netlist that is simulated ($SIGNOFF_NETLIST under signoff, or SLICE_NETLIST), so the
single-slice bench and the macro see the same offsets on the extracted slice too. Benches that draw the
kit's own mismatch (a row's samples) take no seeded draw.

Other seeds
~~~~~~~~~~~

``make seeds`` trims and ramps the macro at ss for seeds 1 to 3 side by side, with the extracted slice and
the line trim (run on the tree of commit af4e9e4). Every seed meets conversion_span with no code drop,
but seeds 1 and 2 miss the 3 mV of flip_distance, which the sign-off judges on seed 7 alone. Their slices
on REFU flip 1.5 to 4 mV below their bisected trip points, more for a larger REFU shift, so the shifted
lines give a few percent less shift in the macro than in the single-slice bench. The miss stands in
signoff/pending ("Design notes", section Macro).

.. list-table::
   :header-rows: 1

   * - seed
     - sigma_OS
     - span
     - code drops
     - worst flip distance
   * - 1
     - 28.4 mV
     - 29 codes
     - 0
     - 3.49 mV (slice 17 on REFU), missed
   * - 2
     - 29.2 mV
     - 30 codes
     - 0
     - 3.96 mV (slice 26 on REFU), missed
   * - 3
     - 26.1 mV
     - 31 codes
     - 0
     - 2.23 mV (slice 13 on REFU)
   * - 7 (sign-off)
     - 27.3 mV
     - 30 codes
     - 0
     - 2.14 mV (slice 13 on REFU)

Crossings
~~~~~~~~~

``make crossings`` runs each block's shortest bench on the schematic at the crossings of the ranges that the
corners leave out (ff at 1.08 V and 105 C, ss at 1.32 V and -40 C, ss transistors with bcs resistors and
capacitors at 1.08 V and -40 C, ff transistors with wcs passives at 1.32 V and 105 C) and the wake bench at
ff, 1.08 V and 105 C. doc/crossings.rst holds the table, which the run writes. Its run on commit 5724a9a
(the only change in that tree was the table itself) met every row, with no failed run.

Logic verification
------------------

The logic's testbench (benches/logic/) compares the RTL cycle by cycle with a reference model written
apart from it, over every DOUT pattern class, random words from a fixed seed, the PD release swept over
the clock period in 0.25 ns steps and PD asserted mid-stream. For the re-quantizer it loads whole tables
with -256 and +255 at the range's ends and checks RQ against NH for every count, and it cuts loads at 1,
100 and 287 bits, runs loads of 289 and 800 bits, loads during conversion, stops a reload by PD with the
clock stopped, asserts RST mid-stream and keeps the table through power-down. The reset test checks every
output, RQ and RQ_VALID included, for an unknown or floating value after RST and after power-down. ``python3 -m window_adc.logic_flow`` runs the
kit's stock ORFS flow on adc_logic at 50 MHz with the constraints in flow/, times the routed logic at the
slow and fast corners in separate OpenROAD sessions and reads the detailed router's DRC report. The
routed logic, re-quantization table included, takes 35,559 um^2 of cells at 42% utilization, and its hold
slack is tightest on the PD synchroniser at the fast corner.

Planted faults
--------------

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, and each must
turn a met row into a failed one. In the sign-off run of the Results below all six were caught.

.. list-table::
   :header-rows: 1

   * - fault
     - caught by
   * - the bias start-up device takes its gate from VBN
     - bias_startup
   * - two reference lines swapped in the slice layout script
     - lvs of the slice
   * - the UP and DN tap muxes list the string taps from the top down
     - model_shift_reach (model's ladder)
   * - a dropped carry in the adder tree
     - logic_bench
   * - the re-quantization table read one entry off
     - logic_bench
   * - the input pair's gates crossed on one finger in the buffer layout script
     - lvs of the buffer

Slice layout
------------

layout/slice.py draws the slice with the kit's PCells in one cell 10 um wide, so that slices abut in a row.
From the bottom it holds the SR latch, the comparator's PMOS row, its latch NMOS, the input and reference
pairs, the tail and kickback capacitors, the six transmission gates of the selector and the select decode.
The comparator is mirrored about the cell's middle. The input and reference pairs sit in one
common-centroid row with a dummy at each end (dummy, xm1, xm2, xm4, xm3, dummy), and the two kickback
capacitors sit at the two ends of the tail row. The reference lines, INP, INN and CLK run across the cell on
Metal4, VDD and VSS on Metal3 tied by Metal5 straps, and a VSS line on Metal4 shields the reference lines
from the tail's clock line. The ports are labelled on metal in the top cell. The GDS is built under
build/slice/ and is never committed. tests/faults/slice_swapped_reference_lines.patch swaps two reference
lines in the script, and LVS catches it.

.. figure:: slice_layout.png
   :alt: slice layout

   The slice as drawn by layout/slice.py, 10.00 by 30.46 um, pictured by layout/plot.py with the Metal4 and
   Metal5 lines across the cell hidden (``make doc/slice_layout.png`` on the layout that is signed off).

Reference buffer layout
-----------------------

layout/refbuf.py draws the reference buffer with the kit's PCells in one cell 24.6 um wide and 60.8 um
high, so that six copies sit side by side at a 24.6 um pitch. From the bottom it holds the tail and sink with
their foot switches, the input pair beside the PD inverter's NMOS, the PMOS row in its N-well, and the
Miller capacitor with the zero resistor at its side. The input pair sits in one common-centroid row of
10/1 um fingers (dummy, xm1, xm2, xm2, xm1, dummy) inside a substrate ring of its own. The mirror sits
between two dummies in the PMOS row, and the output device beside it is drawn in twelve fingers of the
mirror's 2 um width, with an N-well tie next to it. The capacitor's Metal5 plate is OUT and its TopMetal1
plate is zc. The ports are labelled on metal in the top cell. ``make refbuf`` draws it and runs ``signoff
run signoff/refbuf.toml``, which checks DRC and LVS and runs refbuf_ac on the extracted buffer at every
corner. tests/faults/refbuf_crossed_pair_gates.patch crosses the pair's gates on one finger, and LVS
catches it.

Without mismatch the drawn buffer's largest offset over the ladder's range (0.536 to 0.664 V) is 0.36,
0.36 and 1.61 mV at tt, ss and ff, the same as the schematic's within 0.1 uV, so the layout adds no
systematic offset (``signoff sim`` of refbuf_dc with and without ``--schematic``, outside CI). The offset
that remains is the sink's current ratio, which the trim absorbs through the simulated levels. Every macro
and buffer bench of signoff/adc.toml simulates the six buffers as drawn and extracted.

.. figure:: refbuf_layout.png
   :alt: reference buffer layout

   The reference buffer as drawn by layout/refbuf.py, 24.60 by 60.80 um, pictured by layout/plot.py
   (``make doc/refbuf_layout.png``).

Results
-------

Every row below is one of the specification's limits, except the rows marked "project", which the design
adds. A stretch row is printed and gates nothing. The column From says whether a figure comes from the
schematic, the extracted cells, the model or the logic. In every macro bench the 31 slices and the six
reference buffers are drawn and extracted (capacitance only), and the bias, the ladder and the clock driver
are schematics.

.. include:: datasheet_rows.rst

Plots
-----

.. include:: datasheet_plots.rst
