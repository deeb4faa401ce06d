"""Trimmed ramps of several mismatch seeds."""

import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

LIMITS = {"span_codes": (28, None), "code_drops": (None, 0), "flip_distance_max_mv": (None, 3)}


def run_seed(corner, seed, folder, workers):
    """One trimmed ramp in its own process; returns its exit code."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder.with_suffix(".log"), "w") as log:
        done = subprocess.run([sys.executable, "-m", "window_adc.ramp", "--corner", corner.name, "--seed", str(seed),
                               "--workers", str(workers), "--out", str(folder)], stdout=log, stderr=subprocess.STDOUT,
                              cwd=spice.ROOT)
    return done.returncode


def verdict(figures):
    """The figures that miss the ramp's limits, by name."""
    misses = []
    for name, (low, high) in LIMITS.items():
        value = figures[name]
        if (low is not None and value < low) or (high is not None and value > high):
            misses.append(name)
    return misses


def summary(seed, folder, code):
    """One row of the table: the seed's figures, or why there are none."""
    result = folder / "ramp.json"
    if code or not result.is_file():
        return f"| {seed} | | | | | failed run, exit {code}, see {folder.with_suffix('.log')} |"
    figures = json.loads(result.read_text())
    misses = verdict(figures)
    return (f"| {seed} | {figures['trim']['final']['sigma_os_mv']:.1f} | {figures['span_codes']} | "
            f"{figures['code_drops']} | {figures['flip_distance_max_mv']:.2f} (slice {figures['flip_distance_worst_slice']}) | "
            f"{'missed: ' + ', '.join(misses) if misses else 'met'} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim and ramp the macro for several seeds side by side")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    parser.add_argument("--workers", type=int, default=2, help="bisection workers of each seed")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    corner = spice.corner(args.corner)
    top = Path(args.out or spice.ROOT / "build" / "seeds")
    folders = {seed: top / f"{corner.process}_seed{seed}" for seed in args.seeds}
    print(f"seeds: {', '.join(map(str, args.seeds))} at {corner.name}, runs in {top}", flush=True)
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        codes = dict(zip(folders, pool.map(lambda seed: run_seed(corner, seed, folders[seed], args.workers), folders)))
    rows = ["| seed | sigma_OS (mV) | span (codes) | code drops | worst flip distance (mV) | against the ramp's limits |",
            "|---|---|---|---|---|---|"]
    rows += [summary(seed, folders[seed], codes[seed]) for seed in args.seeds]
    table = "\n".join(rows) + "\n"
    (top / "seeds.md").write_text(table)
    print(table, end="")
    return 1 if any(codes.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
