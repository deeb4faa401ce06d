"""Wake-up time from the wake benches' waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure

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


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise SystemExit("wake: give the run folder")
    vdd = float(os.environ.get("SIGNOFF_VDD") or sys.argv[2])
    wake, early, settled, n_h, valid = wake_figures(folder, vdd)
    print(f"n_h: {' '.join(map(str, n_h))}")
    print(f"valid: {' '.join(map(str, valid))}")
    print(f"settled codes: {' '.join(f'{code:g}' for code in settled)}")
    print(f"early_valid_codes = {early}")
    print(f"wake_ns = {wake:.2f}")


if __name__ == "__main__":
    main()
