# Offset window ADC

A 5-bit stochastic flash window ADC macro in IHP SG13G2 (sg13_lv devices, 1.2 V). It digitises the
differential error voltage of a buck converter, VINP - VINN, at 50 MS/s within a window of plus and minus
sigma_OS around zero and gives n_H, the number of its 31 comparators that decide high (0 to 31). The
comparators are minimum-length StrongARM latches without preamplifier, and their own random offsets are the
thresholds. After a foreground trim, each comparator whose offset lies beyond plus or minus sigma_OS is
switched to a reference shifted by about 2 sigma_OS toward the centre, which flattens the threshold density
across the window (offset distribution modification, from "An offset distribution modification technique of
stochastic flash ADC", Sections 2 and 3). The default trim extends the technique: besides the outer
comparators it also moves inner ones toward the centre where that raises the SNDR, and it chooses the
shifts by the SNDR of a sine (the datasheet, section Trim). The macro sleeps between light-load bursts
and is specified to return valid codes within 200 ns of waking.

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
                                                  re-quantization table (32 x 9 bits) -> RQ[8:0], RQ_VALID
```

## Results

The figures below come from one `.ci/run` of commit a2029df in a fresh clone with an empty HOME, pinned to
two cores (`taskset -c 0,1 bash .ci/run`): `signoff run signoff/slice.toml`, `signoff run
signoff/refbuf.toml` and `signoff run signoff/adc.toml` all ended SIGNOFF PASS. Every macro row simulates the 31 slices as drawn and extracted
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
| buffer_phase_margin_extracted, the drawn buffer alone (signoff/refbuf.toml) | 50 degrees or more | 61.2 | 63.0 | 58.5 | 8.5 degrees (ff) |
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
| sndr_rq_median (project, model), median SNDR of RQ of the 50 seeds | 19 dB or more | | 22.75 dB | | 3.75 dB |
| rq_inl (project, model), median rms INL of RQ on a uniform ramp | 1 LSB or less | | 0.61 LSB | | 0.39 LSB |
| ramp_rq_table (project), ramp cycles whose RQ is not the table's entry of n_H | 0 | 0 | 0 | 0 | 0 |
| model_shift_reach (project), shift of REFU and REFD toward the centre, model's ladder | 80 mV or more | | 122.0 mV | | 42.0 mV |
| model_shift_step (project), least step of a shifted line's shift | 0.5 mV or more | | 1.97 mV | | 1.47 mV |
| logic_bench, failed cycles of the logic's self-checking testbench (RTL) | 0 | 0 | | | 0 |
| logic_reset, unknown outputs after reset and power-down (RTL in Icarus) | 0 | 0 | | | 0 |
| flow_setup_slack, routed logic at the slow and fast corners, 5% derate | 0 ns or more | 6.06 ns | | | 6.06 ns |
| flow_hold_slack, the same | 0 ns or more | 0.122 ns | | | 0.122 ns |
| flow_route_violations, detailed-route DRC violations | 0 | 0 | | | 0 |

The slice alone, as drawn (`signoff run signoff/slice.toml` in the same run), resolves 1 mV beyond its trip
point in 1.10 ns at tt, 3.45 ns at ss and 0.62 ns at ff (slice_resolve_extracted, 4 ns or less), against
0.72, 2.21 and 0.43 ns on the schematic. Without mismatch it trips at -1.57 mV at tt, -1.72 mV at ss and -1.94 mV
at ff. The drawn slice is 10.00 by 30.46 um, so 31 slices abut in a row 310 um long.

The logic's rows sit in the tt column because they take no SPICE corner: the testbench and reset test run
the RTL, and the flow times the routed logic with the kit's own slow and fast libraries (hold is tightest
on the PD synchroniser at the fast corner). The routed logic, re-quantization table included, takes
35,559 um^2 of cells at 42% utilization.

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

### Re-quantization

RQ is n_H mapped through a table of 32 entries, a 9-bit two's-complement code of the input about the
trimmed median in units of LSB/8 (LSB = 2 sigma_OS / 31), which the trim writes from the trimmed
thresholds and which you load serially through RQ_LOAD and RQ_DATA. The datasheet, section
Re-quantization, gives the table's format and the load sequence.

The model bench gives, for the 50 seeds at ss with the line trim and noise (sign-off run above):

| figure (model, ss, median of 50 seeds) | n_H | RQ |
|---|---|---|
| SNDR at an amplitude of sigma_OS | 22.69 dB | 22.75 dB |
| seeds at 19 dB or more | 50 | 38 |
| SNDR without noise | 23.50 dB | 24.02 dB |
| SNDR at 0.5, 0.3 and 0.1 sigma_OS | 17.19, 13.60, 6.38 dB | 18.44, 13.97, 5.42 dB |
| rms INL of a uniform ramp across the window | 0.75 LSB | 0.61 LSB |

RQ gains little, because the comparators' noise now limits the code. The midpoint rule also misplaces
the outer codes of a seed whose thresholds lie beyond the window, so fewer seeds pass with RQ than with
n_H (the design notes, section Re-quantization). On the transistors' ramp of the same run (extracted
slice in schematic blocks), where the logic in the co-simulation holds the trim's table, RQ matched the table's entry of n_H in every cycle at every corner,
and its rms INL was 0.89, 0.63 and 0.73 LSB at tt, ss and ff against 0.97, 0.82 and 0.70 LSB for n_H.

The datasheet (under doc/) describes the trim, the model with its trims side by side, the other mismatch
seeds, the crossings of the ranges, the logic's verification, the planted faults and both layouts, with
every row of the run above. The design notes record the failures met on the way with their causes and
fixes, and the design review the review of the plan.

## Before a release

signoff/pending holds what still stands: the ladder's tap settling from the power-down state against the
plan's budget (102 ns against 30 ns, while the wake rows are met), the stretch row wake_100ns (144.8 ns),
the flip distance of seeds 1 and 2 with the line trim (3.49 and 3.96 mV against 3 mV), and the drawn
reference buffer in the macro benches, which still simulate its schematic. No release is cut while a row
stands there.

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
| RQ[8:0] | output | re-quantized code of NH, two's complement in LSB/8 about the trimmed median, one cycle after NH |
| RQ_VALID | output | high when RQ holds a code: a whole table loaded, no load running and VALID high |
| RQ_LOAD, RQ_DATA | input | serial load of the 32 x 9-bit table on the rising CLK edges while RQ_LOAD is high |
| RST | input | asynchronous reset of the table's load state, active high (power-on reset); PD leaves the table as it is |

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

`make test` runs the pytest suite, draws the slice and the reference buffer, runs `signoff run
signoff/slice.toml`, `signoff run signoff/refbuf.toml` and `signoff run signoff/adc.toml`, and prints
`signoff/pending`. The last line of a sign-off run is its verdict, and only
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
| `make refbuf` | draws the reference buffer (layout/refbuf.py), its picture doc/refbuf_layout.png, and signs it off | build/refbuf/, build/signoff/refbuf/ |
| `make seeds` | extracts the slice and ramps seeds 1 to 3 at ss on it, side by side | build/seeds/ |
| `make crossings` | each block's shortest bench at the crossings of the ranges, written to doc/crossings.rst | build/crossings/ |
| `make sndr SEEDS=50` | the model bench at ss (`CORNER` to change it): block runs, then every seed's trims and SNDR | build/model/ |
| `make logic-bench` | the logic's self-checking testbench against its reference model, in Icarus | build/logic/ |
| `make logic-reset` | the logic's reset test, in Icarus | build/logic/ |
| `make flow` | the logic through the kit's stock OpenROAD flow, with its slacks and route violations | build/flow/ |
| `make datasheet LABEL="..."` | doc/datasheet_rows.rst and the datasheet's plots from a sign-off run's outputs, named by LABEL | doc/ |
| `make test` | pytest, then the three sign-offs | build/signoff/ |

`CORNER` is tt, ss or ff (default tt), `SEED` the mismatch seed (default 7) and `WORKERS` the number of
parallel ngspice runs (default: every core). Each ngspice run uses one thread. Outside signoff the benches
take the slice's schematic, unless `SLICE_NETLIST` names its extracted netlist (`signoff extract
signoff/slice.toml slice` writes build/extracted/slice.spice).

## Run time

The `.ci/run` of the results above, pinned to two cores (`taskset -c 0,1 bash .ci/run` in a fresh clone
with an empty HOME), took 46.4 minutes of wall time for `make test` and 91.8 CPU minutes (user and system,
as `times` prints them at the end), against the 90 minutes that CI may take on a 2-core machine. Each
ramp bench took 13 to 17 minutes, a wake run 4 to 5.5 minutes and the model bench 6 minutes. Under signoff
a bench runs at most half the cores' worth of ngspice runs in parallel, one on two cores ("Design notes",
section CI time).

The package list is numpy, scipy, matplotlib (for the datasheet's plots), pytest and klayout.
