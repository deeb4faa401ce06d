# Offset window ADC

A 5-bit stochastic flash window ADC macro in IHP SG13G2 (sg13_lv devices, 1.2 V). It digitises the
differential error voltage of a buck converter, VINP - VINN, at 50 MS/s within a window of plus and minus
sigma_OS around zero and gives n_H, the number of its 31 comparators that decide high (0 to 31). The
comparators are minimum-length StrongARM latches without preamplifier, and their own random offsets are the
thresholds. After a foreground trim, each comparator whose offset lies beyond plus or minus sigma_OS is
switched to a reference shifted by about 2 sigma_OS toward the centre, which flattens the threshold density
across the window (offset distribution modification, from "An offset distribution modification technique of
stochastic flash ADC", Sections 2 and 3). The macro sleeps between light-load bursts and is specified to
return valid codes within 200 ns of waking.

```
 VREF --+-- rppd string --[PD switch]-- VSSA
        |        | six 32-to-1 tap muxes (5-bit codes)
        |        v
        |   6 x refbuf (unity gain) -> REFC+- REFU+- REFD+-  (three differential lines across the array)
        |                                   |
 bias (constant gm, start-up, PD clamp) ----+ mirror gate line VBN
                                            v
 VINP/VINN ----> 31 x slice = selector (3-way TG, SEL[2k+1:2k]) -> comparator (StrongARM) -> SR latch -> DOUT[k]
 CLK ---> clock driver (gated by PD) ---------+
                                  DOUT[30:0] -> logic: capture, Wallace-tree ones adder, valid -> NH[4:0], VALID
```

## Results

The figures below come from one `.ci/run` of commit 6d9bae2 in a fresh clone with an empty HOME, pinned to
two cores (`taskset -c 0,1 bash .ci/run`): `signoff run signoff/slice.toml` and `signoff run
signoff/adc.toml` both ended SIGNOFF PASS. Every macro row simulates the 31 slices as drawn and extracted
(capacitance only) with the other blocks as schematics, and uses mismatch seed 7 where the seed's draw is
used. The model's rows come from the model bench at ss, whose block runs use the same extracted slice, and
the logic's rows from the RTL in Icarus and the routed logic in the kit's stock OpenROAD flow. The limits
are the specification's, except the rows marked "project". The margin is the figure's distance to its
limit at the worst corner. doc/datasheet.rst gives every row of the same run in one table.

| row | limit | tt, 1.2 V, 27 C | ss, 1.08 V, -40 C | ff, 1.32 V, 105 C | margin |
|---|---|---|---|---|---|
| conversion_span, trimmed macro on a 40-cycle ramp across plus and minus sigma_OS | 28 codes or more | 30 | 30 | 30 | 2 codes |
| conversion_monotonic, sum of code decreases on the ramp | 0 | 0 | | | 0 |
| flip_distance (project), largest distance of a slice's flip on the ramp from its bisected trip point | 3 mV or less | 2.38 mV | 2.14 mV | 2.21 mV | 0.62 mV (tt) |
| active_current, mean VDDA current at 50 MS/s, logic excluded | 5.5 mA or less | 1.03 mA | | | 4.47 mA |
| wake, PD released just after a rising edge, to the first valid code that stays within 1 code | 200 ns or less | 144.8 ns | 144.8 ns | 144.8 ns | 55.2 ns |
| wake_100ns (stretch) | 100 ns or less | 144.8 ns, missed | 144.8 ns, missed | 144.8 ns, missed | missed by 44.8 ns |
| wake_early (project), PD released just before a rising edge | 200 ns or less | 125.2 ns | 125.2 ns | 125.2 ns | 74.8 ns |
| wake_valid_codes and wake_early_valid_codes (project), VALID codes more than 1 code off | 0 | 0, 0 | 0, 0 | 0, 0 | 0 |
| pd_current, VDDA plus VREF in power-down, clock stopped | 10 uA or less | | | 3.94 uA | 6.06 uA |
| slice_resolve, 1 mV beyond the slice's own trip point | 4 ns or less | | 3.45 ns | | 0.55 ns |
| slice_resolve_mismatch, worst of 10 samples | 4 ns or less | | 3.65 ns | | 0.35 ns |
| offset_spread, sigma of the trip point over 30 samples | 20 to 40 mV | 30.4 mV | | | 9.6 mV |
| buffer_phase_margin, worse of no slice and 31 slices on the line | 50 degrees or more | 61.8 | 63.8 | 59.1 | 9.1 degrees (ff) |
| bias_startup, buffer tail current within 5% after the later of supply ramp and PD release, with the real lines | 100 ns or less | 44.2 ns | 46.3 ns | 34.5 ns | 53.7 ns (ss) |
| buffer_offset (project), worst offset over the ladder range, 10 samples | 5 mV or less | | 3.78 mV | | 1.22 mV |
| buffer_tail_headroom (project), tail V_DS less V_DS,sat at 0.536 V | 100 mV or more | | 139.8 mV | | 39.8 mV |
| buffer_zout_fit (project), threshold bench's buffer network against the buffer, 1 to 300 MHz | 10% or less | 3.9% | 4.6% | 3.5% | 5.4% (ss) |
| input_settling (project), error at a decision after a 60 mV step, 600 Ohm a line | 1 mV or less | | 0.65 mV | | 0.35 mV |
| model_agreement, rms difference of n_H between the noiseless model and the transistors on the ramp | 1 code or less | 0.71 | 0.65 | 0.84 | 0.16 code (ff) |
| sndr_yield (model), seeds of 50 with an SNDR of 19 dB or more at 1 MHz, amplitude sigma_OS | 45 or more | | 50 | | 5 seeds |
| osdm_gain (stretch, model), median SNDR gain over one reference | 3 dB or more | | 5.58 dB | | 2.58 dB |
| sndr_median (project, model), median SNDR of the 50 seeds | 19 dB or more | | 22.69 dB | | 3.69 dB |
| model_threshold_rms (project, model), balance against 93 bisected trip points of seed 7 | 1.5 mV or less | | 1.03 mV | | 0.47 mV |
| model_shift_reach (project), shift of REFU and REFD toward the centre, model's ladder | 80 mV or more | | 122.0 mV | | 42.0 mV |
| model_shift_step (project), least step of a shifted line's shift | 0.5 mV or more | | 1.97 mV | | 1.47 mV |
| logic_bench, failed cycles of the logic's self-checking testbench (RTL) | 0 | 0 | | | 0 |
| logic_reset, unknown outputs after reset and power-down (RTL in Icarus) | 0 | 0 | | | 0 |
| flow_setup_slack, routed logic at the slow and fast corners, 5% derate | 0 ns or more | 5.88 ns | | | 5.88 ns |
| flow_hold_slack, the same | 0 ns or more | 0.118 ns | | | 0.118 ns |
| flow_route_violations, detailed-route DRC violations | 0 | 0 | | | 0 |

The slice alone, as drawn (`signoff run signoff/slice.toml` in the same run), resolves 1 mV beyond its trip
point in 1.10 ns at tt, 3.45 ns at ss and 0.62 ns at ff (slice_resolve_extracted, 4 ns or less), against
0.72, 2.21 and 0.43 ns on the schematic. Without mismatch it trips at -1.57 mV at tt, -1.72 mV at ss and -1.94 mV
at ff. The drawn slice is 10.00 by 30.46 um, so 31 slices abut in a row 310 um long.

The logic's rows sit in the tt column because they take no SPICE corner: the testbench and reset test run
the RTL, and the flow times the routed logic with the kit's own slow and fast libraries (hold is tightest
on the PD synchroniser at the fast corner).

The ramp bench also prints the trim (sigma_OS of seed 7 is 30.9 mV at tt, 27.3 mV at ss and 33.0 mV at ff,
with 15, 14 and 13 slices moved), the gain ratio of each moved slice (0.59 to 1.35), each slice's flip
distance, and the noiseless model's n_H on the same ramp, taken from the bisected trip points on REFC, the
simulated line levels and the measured gain ratios. The ramp drives both inputs through 600 Ohm, has no
code decrease at any corner and draws 0.63 mA at ss and 1.59 mA at ff. With 600 Ohm on VINP and 100 Ohm on
VINN (`make ramp-unequal CORNER=tt` on the extracted slice, tree of commit af4e9e4, outside sign-off) the
ramp at tt kept 30 codes with no code drop, a worst flip distance of 1.16 mV and 1.03 mA. The wake
benches start from the power-down steady state (every reference line at VDD, which the bench checks before
the release), with the input alternating between +0.7 and -0.7 sigma_OS from one conversion to the next,
so that unsettled shifts on REFU and REFD show on both sides of the window. VALID, five cycles after the
synchronised release, sets both wake times. The bias start-up row times the tail current of a buffer with
its real line; the buffer's supply current, which also carries its line's slewing from VDD, settles within
5% in 71.9, 113.3 and 56.4 ns at tt, ss and ff.

### Mismatch seeds

`make seeds` trims and ramps the macro at ss for seeds 1 to 3 side by side, with the extracted slice and
the line trim (run on the tree of commit af4e9e4). Every seed meets conversion_span with no code drop,
but seeds 1 and 2 miss the 3 mV of flip_distance, which the sign-off judges on seed 7 alone. Their slices
on REFU flip 1.5 to 4 mV below their bisected trip points, more for a larger REFU shift, so the shifted
lines give a few percent less shift in the macro than in the single-slice bench. The miss stands in
signoff/pending ("Design notes", section Macro).

| seed | sigma_OS | span | code drops | worst flip distance |
|---|---|---|---|---|
| 1 | 28.4 mV | 29 codes | 0 | 3.49 mV (slice 17 on REFU), missed |
| 2 | 29.2 mV | 30 codes | 0 | 3.96 mV (slice 26 on REFU), missed |
| 3 | 26.1 mV | 31 codes | 0 | 2.23 mV (slice 13 on REFU) |
| 7 (sign-off) | 27.3 mV | 30 codes | 0 | 2.14 mV (slice 13 on REFU) |

### Crossings

`make crossings` runs each block's shortest bench on the schematic at the crossings of the ranges that the
corners leave out (ff at 1.08 V and 105 C, ss at 1.32 V and -40 C, ss transistors with bcs resistors and
capacitors at 1.08 V and -40 C, ff transistors with wcs passives at 1.32 V and 105 C) and the wake bench at
ff, 1.08 V and 105 C. doc/crossings.rst holds the table, which the run writes. Its run on commit 5724a9a
(the only change in that tree was the table itself) met every row, with no failed run.

### Model

window_adc/model.py computes n_H from the comparators' own trip points: comparator k decides high when the
input, less its line's reference differential times its gain ratio g_ref/g_in, exceeds its trip point
plus noise. The model bench (`model`, at ss) simulates its parameters at the corner: each slice device's
shift of the trip point on the three lines (the extracted slice), the pair device's current against its
gate, the ladder's taps through its muxes and every seed's six buffers at DC, and the comparator's noise,
1.13 mV rms at ss, an estimate from .noise, because ngspice has no periodic noise analysis. A seed's trip
points then follow from its own draw through a balance of the two pairs' currents. The bench checks that
balance on the sign-off seed: it bisects seed 7's 31 slices on REFC, REFU and REFD at the seed's own trim
codes, and the balance lies within 1.03 mV rms of the 93 trip points (row model_threshold_rms, at
most 1.5 mV). For each of the fixed seeds 1 to 50 the bench runs the same trims as the transistors and
gives the SNDR of a 1.013 MHz sine of amplitude sigma_OS, coherently sampled at 50 MS/s, with noise:

| trim at ss (model) | seeds of 50 at 19 dB or more | median SNDR |
|---|---|---|
| one reference, every slice on REFC | 8 | 17.12 dB |
| plain fold, shifts of 2 sigma_OS | 11 | 17.87 dB |
| fold of five and five, searched shifts | 38 | 21.07 dB |
| line trim (the default) | 50 | 22.69 dB |

The default trim extends the technique of "An offset distribution modification technique of stochastic
flash ADC", Section 2. The outer slices still move toward the centre, but an inner slice may move toward
the centre too where that raises the sine's SNDR, and single-slice line changes alternate with a search
over the REFU and REFD codes, keeping the span's aim of 30 codes, its floor of 28 and the trimmed median
within one ladder step of the centre. On the transistors it moved 11 to 15 slices of seeds 1, 2, 3 and 7
at ss, by shifts of 0.6 to 2 sigma_OS, where the fold moves ten by about two. The fold with searched shifts passes in 38 seeds, short of the 45
that sndr_yield asks for, because it always moves exactly the five lowest and five highest slices, so a
seed whose thresholds crowd just inside the window keeps its random INL ("Design notes", section Model).
`make sndr SEEDS=50` runs the same bench outside sign-off with a line for each seed.

### Logic

The logic's testbench (benches/logic/) compares the RTL cycle by cycle with a reference model written
apart from it, over every DOUT pattern class, random words from a fixed seed, the PD release swept over
the clock period in 0.25 ns steps and PD asserted mid-stream. The reset test checks every output for an
unknown or floating value after reset and after power-down. `python3 -m window_adc.logic_flow` runs the
kit's stock ORFS flow on adc_logic at 50 MHz with the constraints in flow/, times the routed logic at the
slow and fast corners in separate OpenROAD sessions and reads the detailed router's DRC report.

### Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, and each must
turn a met row into a failed one. In the run above all four were caught.

| fault | caught by |
|---|---|
| the bias start-up device takes its gate from VBN | bias_startup |
| two reference lines swapped in the slice layout script | lvs of the slice |
| the UP and DN tap muxes list the string taps from the top down | model_shift_reach (model's ladder) |
| a dropped carry in the adder tree | logic_bench |

## Before a release

signoff/pending holds what still stands: the ladder's tap settling from the power-down state against the
plan's budget (102 ns against 30 ns, while the wake rows are met), the stretch row wake_100ns (144.8 ns),
the flip distance of seeds 1 and 2 with the line trim (3.49 and 3.96 mV against 3 mV), and the parts not
built yet (re-quantization and the reference buffer's layout). No release is cut while a row stands there.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VREF | input | bench reference, 0.9 V, feeding only the ladder's string (about 0.4 mA) |
| VINP, VINN | input | differential input, common mode 0.6 V, 6.0 pF a line at tt (5.4 to 6.6 pF over the corners), driven through 600 Ohm or less a line |
| CLK | input | 50 MHz clock; the comparators evaluate while CLK is high |
| PD | input | power-down, active high, also the asynchronous reset of the logic |
| SEL[61:0] | input | two bits per slice k: 00 REFC, 01 REFU, 10 REFD, 11 REFC |
| CODE_CP, CODE_CN, CODE_UP, CODE_UN, CODE_DP, CODE_DN [4:0] | input | ladder tap of each buffer input |
| NH[4:0] | output | count of high comparators, registered 1.5 cycles after the capture edge |
| VALID | output | high when NH is a settled conversion, low in power-down |

A comparator k decides high when (VINP - VINN) - (REFkP - REFkN) exceeds its own offset, so its threshold is
the differential reference of its line plus its offset. The ladder's taps lie at VCM + (k - 32) x 2 mV
(VCM = 2/3 VREF), and each tap mux reaches its own 32 of the 65 taps, so every line has the full range at the
2 mV pitch:

| buffer inputs | code c (0 to 31) selects tap | tap voltage | range |
|---|---|---|---|
| CP, CN | 16 + c | VCM - 32 mV + 2c mV | VCM - 32 mV to VCM + 30 mV |
| UP, DN | 32 + c | VCM + 2c mV | VCM to VCM + 62 mV |
| UN, DP | 32 - c | VCM - 2c mV | VCM to VCM - 62 mV |

UN and DP count away from VCM, so that on both shifted lines a larger code is a larger shift: REFU is
UP - UN = 2 (c_UP + c_UN) mV, up to 124 mV, REFD is DP - DN = -2 (c_DP + c_DN) mV, and REFC is
CP - CN = 2 (c_CP - c_CN) mV.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models, Icarus
Verilog 13 (for the logic co-simulated through ngspice's d_cosim and for its testbenches), Yosys and
OpenROAD with ORFS under `$FLOW_HOME` (for the logic's flow), GNU patch, Python 3.11 with the packages of
requirements.txt (numpy, scipy, matplotlib, pytest and klayout), and `signoff`, the project's sign-off
tool, which Magic, netgen and KLayout serve for the drawn slice. On a fresh machine with those tools, these two commands set up and run the main job (the trimmed
ramp of the whole macro at the typical corner) and then the tests:

```
python3 -m pip install -r requirements.txt && make ramp
make test
```

`make test` runs the pytest suite, draws the slice, runs `signoff run signoff/slice.toml` and `signoff run
signoff/adc.toml`, and prints `signoff/pending`. The last line of a sign-off run is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
the one list of figures not yet met and parts of the specification not yet built, each with its reason.

| target | what it does | results |
|---|---|---|
| `make thresholds CORNER=ss SEED=7` | bisects each slice's trip point to 0.1 mV in a single-slice bench, in parallel | build/thresholds/ |
| `make trim SEED=7` | reference levels, trip points, line trim, moved slices bisected at each round's codes (three rounds at most) | build/trim/ |
| `make ramp` | trim, then the whole trimmed macro with the logic co-simulated on a 40-cycle ramp, inputs through 600 Ohm | build/ramp/ |
| `make ramp-unequal` | the same ramp with 600 Ohm on VINP and 100 Ohm on VINN | build/ramp/ |
| `make wake` | PD released from the power-down steady state just after (`wake`) and just before (`wake_early`) a rising clock edge | build/wake/ |
| `make slice` | draws the slice (layout/slice.py), its picture doc/slice_layout.png, and signs it off | build/slice/, build/signoff/slice/ |
| `make seeds` | extracts the slice and ramps seeds 1 to 3 at ss on it, side by side | build/seeds/ |
| `make crossings` | each block's shortest bench at the crossings of the ranges, written to doc/crossings.rst | build/crossings/ |
| `make sndr SEEDS=50` | the model bench at ss (`CORNER` to change it): block runs, then every seed's trims and SNDR | build/model/ |
| `make logic-bench` | the logic's self-checking testbench against its reference model, in Icarus | build/logic/ |
| `make logic-reset` | the logic's reset test, in Icarus | build/logic/ |
| `make flow` | the logic through the kit's stock OpenROAD flow, with its slacks and route violations | build/flow/ |
| `make datasheet LABEL="..."` | doc/datasheet_rows.rst and the datasheet's plots from a sign-off run's outputs, named by LABEL | doc/ |
| `make test` | pytest, then both sign-offs | build/signoff/ |

`CORNER` is tt, ss or ff (default tt), `SEED` the mismatch seed (default 7) and `WORKERS` the number of
parallel ngspice runs (default: every core). Each ngspice run uses one thread. Outside signoff the benches
take the slice's schematic, unless `SLICE_NETLIST` names its extracted netlist (`signoff extract
signoff/slice.toml slice` writes build/extracted/slice.spice).

## Slice layout

![slice layout](doc/slice_layout.png)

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

## Mismatch by seed

The thresholds are the comparators' own offsets, so every simulation that depends on them uses one draw.
`window_adc.mismatch` draws, for a seed and a device path relative to its slice or buffer
(`slice5/xcmp.xm1`), a threshold shift and a current-factor error from the kit's Pelgrom coefficients and
writes them as `alter` lines of delvto and factuo. The coefficients are those of the kit's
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

## Run time

The whole macro holds about 2,700 PSP devices. Its decks use ngspice's KLU solver at a relative tolerance of
1e-3; at tt the ramp at 1e-4 gave the same decision of every slice in every cycle (schematic, seed 7). The
ramp runs as one macro run with three lead cycles before the ramp, in which VALID comes up.

The `.ci/run` of the results above ran pinned to two cores (`taskset -c 0,1 bash .ci/run` in a fresh clone
with an empty HOME) and took 43.5 minutes of wall time and 86.1 CPU minutes (user and system, as `times`
prints them at the end), against the 90 minutes that CI allows on a 2-core machine. The macro part of the
ramp bench took 684, 739 and 616 CPU seconds at tt, ss and ff, and each ramp bench, trim included, 13 to 16
minutes. A wake run took 225 to 311 s and the model bench 359 s. signoff runs one bench on each core, and
under signoff a bench runs at most half the cores' worth of ngspice runs in parallel (one on two cores), so
the runs do not crowd the cores and slow each other ("Design notes", section CI time).

The package list is numpy, scipy, matplotlib (for the datasheet's plots), pytest and klayout.
