"""Wake-up from power-down."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, mismatch, spice

SEED = 7
STOP_NS = 357
MACRO = spice.ROOT / "benches" / "wake_macro.inc"
# PD release against the rising edge at 30 ns: late just after it, so the synchroniser sees it a cycle
# later, early just before it, where VALID comes soonest after the release
RELEASE_NS = {"late": 30.2, "early": 29.8}

BITS = ["nh4", "nh3", "nh2", "nh1", "nh0"]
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
    """The whole macro and the logic waking from the worst power-down state, with seed 7's mismatch."""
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
              f"tran 0.2n {STOP_NS}n", f"echo release_ns = {release:g}", "set wr_singlescale", "set wr_vecnames",
              "wrdata wake.txt v(clock) v(pd) v(inp) v(inn) v(nh4) v(nh3) v(nh2) v(nh1) v(nh0) v(valid)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, phase, folder):
    """Simulate one release phase in folder and return its figures."""
    folder = Path(folder)
    text = spice.run(wake_deck(corner, phase, folder), folder, "wake")
    (folder / "run.log").write_text(text)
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
