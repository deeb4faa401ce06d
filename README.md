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

The figures below come from one `.ci/run` of commit ba47a09 in a fresh clone with an empty HOME, pinned to
two cores (`taskset -c 0,1 bash .ci/run`): `signoff run signoff/slice.toml`, `signoff run
signoff/refbuf.toml` and `signoff run signoff/adc.toml` all ended SIGNOFF PASS. Every macro row simulates
the 31 slices and the six reference buffers as drawn and extracted (capacitance only), with the bias, the
ladder and the clock driver as schematics, and uses mismatch seed 7 where the seed's draw is used. The
model's rows come from the model bench at ss, whose block runs use the same extracted cells, and the
logic's rows from the RTL in Icarus and the routed logic in the kit's stock OpenROAD flow. The column From
names what was simulated. The limits are the specification's, except the rows marked "project". The margin
is the figure's distance to its limit at the worst corner. doc/datasheet.rst gives every row of the same
run in one table.

| row | limit | tt, 1.2 V, 27 C | ss, 1.08 V, -40 C | ff, 1.32 V, 105 C | margin | from |
|---|---|---|---|---|---|---|
| conversion_span, trimmed macro on a 40-cycle ramp across plus and minus sigma_OS | 28 codes or more | 30 | 30 | 30 | 2 codes | extracted slices and buffers |
| conversion_monotonic, sum of code decreases on the ramp | 0 | 0 | | | 0 | extracted slices and buffers |
| flip_distance (project), largest distance of a slice's flip on the ramp from its bisected trip point | 3 mV or less | 2.84 mV | 2.15 mV | 2.23 mV | 0.16 mV (tt) | extracted slices and buffers |
| active_current, mean VDDA current at 50 MS/s, logic excluded | 5.5 mA or less | 1.09 mA | | | 4.41 mA | extracted slices and buffers |
| wake, PD released just after a rising edge, to the first valid code that stays within 1 code | 200 ns or less | 144.8 ns | 144.8 ns | 144.8 ns | 55.2 ns | extracted slices and buffers |
| wake_100ns (stretch) | 100 ns or less | 144.8 ns, missed | 144.8 ns, missed | 144.8 ns, missed | missed by 44.8 ns | extracted slices and buffers |
| wake_early (project), PD released just before a rising edge | 200 ns or less | 125.2 ns | 125.2 ns | 125.2 ns | 74.8 ns | extracted slices and buffers |
| wake_valid_codes and wake_early_valid_codes (project), VALID codes more than 1 code off | 0 | 0, 0 | 0, 0 | 0, 0 | 0 | extracted slices and buffers |
| pd_current, VDDA plus VREF in power-down, clock stopped | 10 uA or less | | | 3.94 uA | 6.06 uA | extracted slices and buffers |
| slice_resolve, 1 mV beyond the slice's own trip point | 4 ns or less | | 3.45 ns | | 0.55 ns | extracted slice |
| slice_resolve_mismatch, worst of 10 samples | 4 ns or less | | 3.65 ns | | 0.35 ns | extracted slice |
| offset_spread, sigma of the trip point over 30 samples | 20 to 40 mV | 30.4 mV | | | 9.6 mV | extracted slice |
| buffer_phase_margin, worse of no slice and 31 slices on the line | 50 degrees or more | 62.6 | 64.4 | 59.8 | 9.8 degrees (ff) | extracted slices and buffer |
| buffer_phase_margin_extracted, the drawn buffer alone (signoff/refbuf.toml) | 50 degrees or more | 62.7 | 64.2 | 59.8 | 9.8 degrees (ff) | extracted buffer |
| bias_startup, buffer tail current within 5% after the later of supply ramp and PD release, with the real lines | 100 ns or less | 21.1 ns | 29.5 ns | 17.0 ns | 70.6 ns (ss) | extracted buffers |
| buffer_offset (project), worst offset over the ladder range, 10 samples | 5 mV or less | | 3.19 mV | | 1.81 mV | extracted buffer |
| buffer_tail_headroom (project), tail V_DS less V_DS,sat at 0.536 V | 100 mV or more | | 139.9 mV | | 39.9 mV | extracted buffer |
| buffer_zout_fit (project), threshold bench's buffer network against the buffer, 1 to 300 MHz | 10% or less | 0.63% | 1.33% | 0.41% | 8.67% (ss) | extracted buffer |
| input_settling (project), error at a decision after a 60 mV step, 600 Ohm a line | 1 mV or less | | 0.65 mV | | 0.35 mV | extracted slices and buffers |
| model_agreement, rms difference of n_H between the noiseless model and the transistors on the ramp | 1 code or less | 0.79 | 0.63 | 0.84 | 0.16 code (ff) | model against the transistors |
| sndr_yield, seeds of 50 with an SNDR of 19 dB or more at 1 MHz, amplitude sigma_OS | 45 or more | | 50 | | 5 seeds | model |
| osdm_gain (stretch), median SNDR gain over one reference | 3 dB or more | | 5.64 dB | | 2.64 dB | model |
| sndr_median (project), median SNDR of the 50 seeds | 19 dB or more | | 22.75 dB | | 3.75 dB | model |
| model_threshold_rms (project), balance against 93 bisected trip points of seed 7 | 1.5 mV or less | | 1.09 mV | | 0.41 mV | model against the transistors |
| sndr_rq_median (project), median SNDR of RQ of the 50 seeds | 19 dB or more | | 22.23 dB | | 3.23 dB | model |
| rq_inl (project), median rms INL of RQ on a uniform ramp | 1 LSB or less | | 0.64 LSB | | 0.36 LSB | model |
| ramp_rq_table (project), ramp cycles whose RQ is not the table's entry of n_H | 0 | 0 | 0 | 0 | 0 | extracted slices and buffers |
| model_shift_reach (project), shift of REFU and REFD toward the centre, model's ladder | 80 mV or more | | 122.0 mV | | 42.0 mV | model's ladder |
| model_shift_step (project), least step of a shifted line's shift | 0.5 mV or more | | 1.97 mV | | 1.47 mV | model's ladder |
| logic_bench, failed cycles of the logic's self-checking testbench | 0 | 0 | | | 0 | RTL |
| logic_reset, unknown outputs after reset and power-down | 0 | 0 | | | 0 | RTL in Icarus |
| flow_setup_slack, routed logic at the slow and fast corners, 5% derate | 0 ns or more | 6.06 ns | | | 6.06 ns | routed logic |
| flow_hold_slack, the same | 0 ns or more | 0.122 ns | | | 0.122 ns | routed logic |
| flow_route_violations, detailed-route DRC violations | 0 | 0 | | | 0 | routed logic |

The slice alone, as drawn (`signoff run signoff/slice.toml` in the same run), resolves 1 mV beyond its trip
point in 1.10 ns at tt, 3.45 ns at ss and 0.62 ns at ff (slice_resolve_extracted, 4 ns or less). It is
10.00 by 30.46 um, so 31 slices abut in a row 310 um long. The reference buffer alone, as drawn
(`signoff run signoff/refbuf.toml` in the same run), is 24.60 by 60.80 um, so six copies sit side by side
at a 24.6 um pitch, and has the phase margins of buffer_phase_margin_extracted above. Without mismatch its
largest offset over the ladder range is 0.36, 0.36 and 1.61 mV at tt, ss and ff, within 0.1 uV of its
schematic's (`signoff sim` of refbuf_dc on the extracted buffer and with `--schematic`, outside CI).

The logic's rows sit in the tt column because they take no SPICE corner: the testbench and reset test run
the RTL, and the flow times the routed logic with the kit's own slow and fast libraries. The datasheet
(under doc/) gives the trim of each corner, the re-quantized code's figures, the model with its trims side
by side, the other mismatch seeds, the crossings of the ranges, the logic's verification, the planted
faults and both layouts, with every row of the run above. The design notes record the failures met on the
way with their causes and fixes, and the design review the review of the plan.

## Before a release

signoff/pending holds what still stands: the ladder's tap settling from the power-down state against the
plan's budget (55.4 ns against 30 ns, while the wake rows are met), the stretch row wake_100ns (144.8 ns),
the flip distance of seeds 1 and 2 with the line trim (3.49 and 3.96 mV against 3 mV), the wake benches'
margin row with the lines held near their levels in power-down, the re-quantization table by the
conditional mean, and the wide mode. No release is cut while a row stands there.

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
tool, which Magic, netgen and KLayout serve for the drawn slice and buffer. On a fresh machine with those tools, these two commands set up and run the main job (the trimmed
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
take the buffers' schematic and the slice's schematic, unless `SLICE_NETLIST` names the slice's extracted
netlist (`signoff extract signoff/slice.toml slice` writes build/extracted/slice.spice).

## Run time

The `.ci/run` of the results above, pinned to two cores (`taskset -c 0,1 bash .ci/run` in a fresh clone
with an empty HOME), took 61.1 minutes of wall time for `make test` and 118.2 CPU minutes (user and
system, as `times` prints them at the end), against the 90 minutes that CI may take on a 2-core machine.
Each ramp bench took 16 to 19 minutes, a wake run 4 to 6 minutes and the model bench 9 minutes, against
46.4 minutes in all, 13 to 17, 4 to 5.5 and 6 minutes in the run of commit a2029df, before the six buffers
were simulated as drawn in the macro (and the trim at tt moved 23 slices in place of 15). How much of the
rise each change makes was not measured apart. Under signoff a bench runs at most half
the cores' worth of ngspice runs in parallel, one on two cores ("Design notes", section CI time).

The package list is numpy, scipy, matplotlib (for the datasheet's plots), pytest and klayout.
