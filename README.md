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

The figures below come from one `.ci/run` of commit 2a00c47 in a fresh clone with an empty HOME, on 8
cores: `signoff run signoff/slice.toml` ended SIGNOFF PASS and `signoff run signoff/adc.toml` ended SIGNOFF
OPEN, with sndr_yield the only row open. Every macro row simulates the 31 slices as drawn and extracted
(capacitance only) with the other blocks as schematics, and uses mismatch seed 7 where the seed's draw is
used. The model's rows come from the model bench at ss, whose block runs use the same extracted slice, and
the logic's rows from the RTL in Icarus and the routed logic in the kit's stock OpenROAD flow. The limits
are the specification's, except the rows marked "project". The margin is the figure's distance to its
limit at the worst corner. doc/datasheet.rst gives every row of the same run in one table.

| row | limit | tt, 1.2 V, 27 C | ss, 1.08 V, -40 C | ff, 1.32 V, 105 C | margin |
|---|---|---|---|---|---|
| conversion_span, trimmed macro on a 40-cycle ramp across plus and minus sigma_OS | 28 codes or more | 29 | 30 | 30 | 1 code (tt) |
| conversion_monotonic, sum of code decreases on the ramp | 0 | 0 | | | 0 |
| flip_distance (project), largest distance of a slice's flip on the ramp from its bisected trip point | 3 mV or less | 1.57 mV | 2.69 mV | 1.95 mV | 0.31 mV (ss) |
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
| bias_startup, later of supply ramp and PD release to 5% | 100 ns or less | 30.0 ns | 68.9 ns | 27.9 ns | 31.1 ns (ss) |
| buffer_offset (project), worst offset over the ladder range, 10 samples | 5 mV or less | | 3.78 mV | | 1.22 mV |
| buffer_tail_headroom (project), tail V_DS less V_DS,sat at 0.536 V | 100 mV or more | | 139.8 mV | | 39.8 mV |
| buffer_zout_fit (project), threshold bench's buffer network against the buffer, 1 to 300 MHz | 10% or less | 3.9% | 4.6% | 3.5% | 5.4% (ss) |
| model_agreement, rms difference of n_H between the noiseless model and the transistors on the ramp | 1 code or less | 0.45 | 0.67 | 0.69 | 0.31 code (ff) |
| sndr_yield (model), seeds of 50 with an SNDR of 19 dB or more at 1 MHz, amplitude sigma_OS | 45 or more | | 37, open | | missed by 8 seeds |
| osdm_gain (stretch, model), median SNDR gain over one reference | 3 dB or more | | 3.40 dB | | 0.40 dB |
| sndr_median (project, model), median SNDR of the 50 seeds | 19 dB or more | | 20.51 dB | | 1.51 dB |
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

The ramp bench also prints the trim (sigma_OS of seed 7 is 30.9 mV at tt, 27.3 mV at ss and 33.0 mV at ff),
the gain ratio of each moved slice (0.57 to 1.32), each slice's flip distance, and the noiseless model's
n_H on the same ramp, taken from the bisected trip points on REFC, the simulated line levels and the
measured gain ratios. The ramp has no code
decrease at any corner and draws 0.63 mA at ss and 1.59 mA at ff. The wake benches start from the worst
power-down state, with the input alternating between +0.7 and -0.7 sigma_OS (plus and minus 20.3 mV) from
one conversion to the next, so that unsettled shifts on REFU and REFD show on both sides of the window.
VALID, five cycles after the synchronised release, sets both wake times.

### Mismatch seeds

`make seeds` trims and ramps the macro at ss for seeds 1 to 3 side by side, with the extracted slice (run
on the working tree of commit e1a4a07 with the line decoupling of b4c1353, before the line resistance was
set from the drawn pitch, and with the trim that minimised the ramp's INL). Every seed meets the ramp's
rows.

| seed | sigma_OS | span | code drops | worst flip distance |
|---|---|---|---|---|
| 1 | 28.4 mV | 28 codes | 0 | 2.77 mV (slice 5) |
| 2 | 29.3 mV | 30 codes | 0 | 2.25 mV (slice 11) |
| 3 | 26.1 mV | 30 codes | 0 | 2.62 mV (slice 10) |
| 7 (sign-off) | 27.3 mV | 30 codes | 0 | 2.69 mV (slice 13) |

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
points then follow from its own draw through a balance of the two pairs' currents, which comes within
1.09 mV rms of 31 bisected trip points of seed 1 (a first-order sum of the single-device shifts missed by
6.2 mV). For each of the fixed seeds 1 to 50 the bench runs the same trim as the transistors and gives the
SNDR of a 1.013 MHz sine of amplitude sigma_OS, coherently sampled at 50 MS/s, with noise:

| trim at ss (model) | seeds of 50 at 19 dB or more | median SNDR |
|---|---|---|
| one reference, every slice on REFC | 8 | 17.11 dB |
| plain fold, shifts of 2 sigma_OS | 11 | 17.86 dB |
| search for the lowest INL of a uniform ramp | 35 | 20.51 dB |
| search for the highest SNDR of the sine (the default) | 37 | 20.51 dB |

The searched trim of the specification's sine gains 3.40 dB over one reference, which meets the stretch
row, but 37 seeds fall short of the 45 that sndr_yield asks for. The moved slices' gain ratios spread
from 0.6 to 1.8 within a seed, because a slice with a large offset works far from balance in moderate
inversion, and three further attempts on the trim and the ladder step did not reach 45 ("Design notes",
section Model). `make sndr SEEDS=50` runs the same bench outside sign-off with a line for each seed.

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
| the UP and DN tap muxes list the string taps from the top down | sndr_median (model) |
| a dropped carry in the adder tree | logic_bench |

## Before a release

signoff/pending holds what still stands: sndr_yield (37 of 50 seeds against 45, with its attempts), the
ladder's tap settling after power-down against the plan's budget (83.3 ns against 30 ns, while the wake
row is met), and the stretch row wake_100ns (144.8 ns). No release is cut while a row stands there.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VREF | input | bench reference, 0.9 V, feeding only the ladder's string (about 0.4 mA) |
| VINP, VINN | input | differential input, common mode 0.6 V, about 6 pF each (line decoupling) |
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
| `make trim SEED=7` | reference levels, trip points, searched trim, moved slices bisected again, codes chosen again | build/trim/ |
| `make ramp` | trim, then the whole trimmed macro with the logic co-simulated on a 40-cycle ramp, in two segments side by side | build/ramp/ |
| `make wake` | PD released from the worst power-down state just after (`wake`) and just before (`wake_early`) a rising clock edge | build/wake/ |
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
ramp runs in two segments side by side, each from its own operating point with three lead cycles that
repeat the ramp's steps before it. In the `.ci/run` above, the macro part of the ramp bench took 1012, 1070 and 917
CPU seconds at tt, ss and ff, and each ramp bench, trim included, 19.5 to 22.0 minutes of wall time. The model
bench took 476 s of wall time and 861 CPU seconds, and a wake run takes about 400 CPU seconds.
`make test` took 27.8 minutes of wall time on 8 cores and 177.6 CPU minutes (user and system, as `times`
prints them at the end of `.ci/run`), against budgets of 40 minutes and 170 CPU minutes. The CPU time
follows the host's load, because the busy cores slow each other. A `.ci/run` of commit c5d7cc1, which
changes only the documents and signoff/pending after 2a00c47 and gave the same figures, took 25.1 minutes
and 163.2 CPU minutes. The runs of commits beb33a2 and 8840f56 took 167.6 and 175.8 CPU minutes (26.1 and
26.7 minutes), while the trimmed slices were still bisected over the whole range. The budget is met in two
of those four runs and stands in signoff/pending until it holds with room.

The package list is numpy, scipy, matplotlib (for the datasheet's plots), pytest and klayout.
