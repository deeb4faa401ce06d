"""Wake-up from power-down."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, mismatch, spice

SEED = 7
# Stop six samples after a wake at the 200 ns limit, because the settled codes come from the last six.
STOP_NS = 337
MACRO = spice.ROOT / "benches" / "wake_macro.inc"
# PD release against the rising edge at 30 ns: late just after it, so the synchroniser sees it a cycle
# later, early just before it, where VALID comes soonest after the release
RELEASE_NS = {"late": 30.2, "early": 29.8}

BITS = ["nh4", "nh3", "nh2", "nh1", "nh0"]
LINES = ("cp", "cn", "up", "un", "dp", "dn")
# Each line's far end must sit this close to VDD at the start and just before the release.
PD_LINE_MV = 20.0
# samples a level that give its settled code: three of each level of an alternating input, five of a fixed one
TAIL = {1: measure.SETTLE_TAIL, 2: 3}


def clock_edges(time, clock, threshold):
    """Rising clock edges, interpolated at the threshold."""
    above = clock > threshold
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if rising.size == 0:
        raise measure.MeasureError("the clock never rises")
    return time[rising] + (threshold - clock[rising]) / (clock[rising + 1] - clock[rising]) * (time[rising + 1] - time[rising])


def input_pattern(signs):
    """Levels in the input's repeating pattern, from its sign at each decision: 1 if fixed, 2 if alternating."""
    signs = np.asarray(signs)
    if signs.size < 2:
        raise measure.MeasureError("fewer than two decisions")
    if np.all(signs == signs[0]):
        return 1
    if np.all(signs[1:] == -signs[:-1]):
        return 2
    raise measure.MeasureError("the input neither holds nor alternates from one conversion to the next")


def power_down_state(log, vdd):
    """The lowest line voltage in V at the start and just before the release; a line off VDD fails."""
    names = [f"pd_ref{line}_{moment}_v" for line in LINES for moment in ("start", "release")]
    found = measure.read_figures(log, *names)
    low = min(found.values())
    if low < vdd - PD_LINE_MV / 1000:
        worst = min(found, key=found.get)
        raise measure.MeasureError(f"{worst} is {found[worst]:.4f} V, not the power-down state at {vdd:g} V")
    return low


def wake_figures(folder, vdd):
    """Wake time in ns, the count of early valid codes and the settled codes, from wake.txt and run.log."""
    folder = Path(folder)
    release = measure.read_figures(folder / "run.log", "release_ns")["release_ns"] * 1e-9
    data = measure.read_wrdata(folder / "wake.txt", ["clock", "pd", "inp", "inn", *BITS, "valid"])
    half = vdd / 2

    # sample n_H and VALID a quarter period after each rising edge, and the input at each edge
    edges = clock_edges(data["time"], data["clock"], half)
    if edges.size < 2:
        raise measure.MeasureError("fewer than two clock edges")
    samples = edges + np.median(np.diff(edges)) / 4
    keep = samples < data["time"][-1]
    samples, edges = samples[keep], edges[keep]
    pattern = input_pattern(np.sign(np.interp(edges, data["time"], data["inp"] - data["inn"])))
    n_h = measure.sample_codes(data, BITS, samples, half)
    valid = (np.interp(samples, data["time"], data["valid"]) > half).astype(int)
    tail = TAIL[pattern]
    wake, early = measure.wake_ns(samples, n_h, valid, release, tail=tail, pattern=pattern)

    settled = measure.settled_codes(n_h, samples > release, pattern, tail)
    return wake, early, settled, n_h, valid


def wake_deck(corner, phase, folder):
    """The whole macro and the logic waking from the power-down steady state, with seed 7's mismatch."""
    release = RELEASE_NS[phase]
    lines = [f"* wake-up from power-down, PD released {phase} against the edge at 30 ns", spice.header(corner),
             spice.cells(corner)]

    # logic co-simulation
    lines.append(spice.logic_cosim(folder))
    lines.append(MACRO.read_text())

    # release PD through the driver
    lines += [f"vpd pd_source 0 pwl(0 {corner.vdd:g} {release:g}n {corner.vdd:g} {release + 0.1:g}n 0)",
              "rpd pd_source pd 50"]

    lines += [".control", mismatch.alter_lines(SEED, mismatch.macro_prefixes()).rstrip(),
              f"tran {spice.MACRO_STEP_NS:g}n {STOP_NS}n", f"echo release_ns = {release:g}"]

    # print the lines' power-down state at the start and just before the release
    for line in LINES:
        lines += [f"let line_start = v(xadc.ref{line}3)[0]", f"echo pd_ref{line}_start_v = $&line_start",
                  f"meas tran pd_ref{line}_release find v(xadc.ref{line}3) at={release - 0.2:g}n",
                  f"echo pd_ref{line}_release_v = $&pd_ref{line}_release"]
    lines += ["set wr_singlescale", "set wr_vecnames",
              "wrdata wake.txt v(clock) v(pd) v(inp) v(inn) v(nh4) v(nh3) v(nh2) v(nh1) v(nh0) v(valid)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, phase, folder):
    """Simulate one release phase in folder and return its figures."""
    folder = Path(folder)
    text = spice.run(wake_deck(corner, phase, folder), folder, "wake")
    (folder / "run.log").write_text(text)
    power_down_state(folder / "run.log", corner.vdd)
    return wake_figures(folder, corner.vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Release PD and time the first settled valid code")
    parser.add_argument("--phase", choices=sorted(RELEASE_NS), default="late")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    corner = spice.corner(args.corner)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "wake" / f"{corner.process}_{args.phase}")
    print(f"wake: {corner.name}, PD released {args.phase} ({RELEASE_NS[args.phase]} ns), runs in {folder}", flush=True)
    wake, early, settled, n_h, valid = run(corner, args.phase, folder)
    print(f"n_h: {' '.join(map(str, n_h))}")
    print(f"valid: {' '.join(map(str, valid))}")
    print(f"settled codes: {' '.join(f'{code:g}' for code in settled)}")
    print(f"early_valid_codes = {early}")
    print(f"wake_ns = {wake:.2f}")


if __name__ == "__main__":
    main()
