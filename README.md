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

Every figure below comes from the schematic (no block is drawn yet), from one `signoff run signoff/adc.toml`
in a fresh clone of commit 98863e0 on 8 cores (`.ci/run`, 36 minutes), with mismatch seed 7 where the seed's
draw is used. The limits are the specification's, except the last three wake rows, which are the project's.
That run ended SIGNOFF OPEN, with only the model's and the logic's rows open.

| row | limit | tt, 1.2 V, 27 C | ss, 1.08 V, -40 C | ff, 1.32 V, 105 C |
|---|---|---|---|---|
| conversion_span, trimmed macro on a 40-cycle ramp across plus and minus sigma_OS | 28 codes or more | 29 | 30 | 28 |
| conversion_monotonic, sum of code decreases on the ramp | 0 | 0 | | |
| active_current, mean VDDA current at 50 MS/s, logic excluded | 5.5 mA or less | 0.99 mA | | |
| wake, PD released just after a rising edge, to the first valid code that stays within 1 code | 200 ns or less | 144.8 ns | 144.8 ns | 144.8 ns |
| wake_100ns (stretch) | 100 ns or less | 144.8 ns, missed | 144.8 ns, missed | 144.8 ns, missed |
| pd_current, VDDA plus VREF in power-down, clock stopped | 10 uA or less | | | 3.0 uA |
| slice_resolve, 1 mV beyond the slice's own trip point | 4 ns or less | | 2.21 ns | |
| slice_resolve_mismatch, worst of 10 samples | 4 ns or less | | 2.44 ns | |
| offset_spread, sigma of the trip point over 30 samples | 20 to 40 mV | 31.4 mV | | |
| buffer_phase_margin, worse of no slice and 31 slices on the line | 50 degrees or more | 57.0 | 62.6 | 52.3 |
| bias_startup, later of supply ramp and PD release to 5% | 100 ns or less | 25.3 ns | 58.4 ns | 26.9 ns |
| wake_early, PD released just before a rising edge | 200 ns or less | 125.2 ns | 125.2 ns | 125.2 ns |
| wake_valid_codes and wake_early_valid_codes, VALID codes more than 1 code off | 0 | 0, 0 | 0, 0 | 0, 0 |
| model_agreement, sndr_yield, osdm_gain | | not built | not built | not built |

The wake benches start from the worst power-down state, with the input alternating between +0.7 and -0.7
sigma_OS (plus and minus 20.3 mV) from one conversion to the next, so that unsettled shifts on REFU and REFD
show on both sides of the window; at zero input their errors cancel. VALID, five cycles after the
synchronised release, sets both wake times; at ss the last code more than 1 code off came one cycle before
the first VALID of the earliest release phase.

The ramp bench also prints the trim (sigma_OS of seed 7 is 29.0 mV at tt, 26.6 mV at ss and 30.3 mV at ff),
the gain ratio of each moved slice, and for each slice the distance between its flip on the macro's ramp and
its bisected trip point (at most 2.1 mV at tt, 1.5 mV at ss and 7.9 mV at ff, where the slices on the shifted
lines flip late or early; see doc/design_notes.rst). The ramp has no code decrease at any corner and draws
0.59 mA at ss and 1.55 mA at ff. The logic's and the model's rows stand in `signoff/pending`.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VREF | input | bench reference, 0.9 V, feeding only the ladder |
| VINP, VINN | input | differential input, common mode 0.6 V |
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
Verilog 13 (for the logic co-simulated through ngspice's d_cosim), Python 3.11 with numpy and pytest, and
`signoff`, the project's sign-off tool. On a fresh machine with those tools, these two commands set up and
run the main job (the trimmed ramp of the whole macro at the typical corner) and then the tests:

```
python3 -m pip install -r requirements.txt && make ramp
make test
```

`make test` runs the pytest suite and then `signoff run signoff/adc.toml`, and prints `signoff/pending`. The
last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, the one list of figures not yet met and parts of the
specification not yet built, each with its reason.

| target | what it does | results |
|---|---|---|
| `make thresholds CORNER=ss SEED=7` | bisects each slice's trip point to 0.1 mV in a single-slice bench, in parallel | build/thresholds/ |
| `make trim SEED=7` | reference levels, trip points, searched trim, moved slices bisected again, codes chosen again | build/trim/ |
| `make ramp` | trim, then the whole trimmed macro with the logic co-simulated on a 40-cycle ramp | build/ramp/ |
| `make wake` | PD released from the worst power-down state just after (`wake`) and just before (`wake_early`) a rising clock edge, with the input alternating between +0.7 and -0.7 sigma_OS | build/wake/ |
| `make test` | pytest, then the whole sign-off | build/signoff/ |

`CORNER` is tt, ss or ff (default tt), `SEED` the mismatch seed (default 7) and `WORKERS` the number of
parallel ngspice runs (default: every core). Each ngspice run uses one thread.

## Mismatch by seed

The thresholds are the comparators' own offsets, so every simulation that depends on them uses one draw.
`window_adc.mismatch` draws, for a seed and a device path relative to its slice or buffer
(`slice5/xcmp.xm1`), a threshold shift and a current-factor error from the kit's Pelgrom coefficients and
writes them as `alter` lines of delvto and factuo. The single-slice benches and the macro name slice k alike,
so both see the same offsets, and the ramp bench prints for every slice the distance between its flip point
on the ramp and its bisected trip point. Benches that draw the kit's own mismatch (a row's samples) never load
this include. `benches/mismatch_seed7.inc` is generated by `python3 -m window_adc.mismatch --seed 7` and a
test checks that it is current.

## Run time

The whole macro holds about 2,700 PSP devices. Its decks use ngspice's KLU solver at a relative tolerance of
1e-3, at about 1.2 to 1.5 CPU seconds a simulated nanosecond on one thread; nine tenths of that is device
evaluation. At ss the sparse solver was more than five times slower, which is why the ss ramp and wake ran
past their time-outs in earlier sign-off runs (see doc/design_notes.rst). Five ss cycles from the operating
point took 232 CPU seconds (schematic, one ngspice run of the first macro deck, with KLU) before the first
full run. In the sign-off run above, the macro part of the ramp
bench took 1,233 CPU seconds at tt, 1,338 at ss and 1,142 at ff, and each ramp bench, trim included, 30 to 34
minutes of wall time; the whole `.ci/run` took 36 minutes of wall time on 8 cores.

The package list is numpy and pytest. scipy and klayout, which the specification also names, come with
the model and the slice layout.
