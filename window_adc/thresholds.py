"""Slice trip points by bisection."""

import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import mismatch, spice

SLICES = 31
LINES = ("CP", "CN", "UP", "UN", "DP", "DN")
SELECTS = {"C": (0, 0), "U": (0, 1), "D": (1, 0)}
SEARCH_MV = 150.0
STEPS = 12
BUFFER_OHMS = 200.0


def nominal_references(corner):
    """Line voltages before any trim: the centre at VCM and the shifted lines 30 mV either side."""
    vcm = corner.param("vcm")
    return {"CP": vcm, "CN": vcm, "UP": vcm + 0.015, "UN": vcm - 0.015, "DP": vcm - 0.015, "DN": vcm + 0.015}


def trip_deck(corner, index, seed, references, line="C"):
    """One slice between real source impedances, bisected inside one ngspice run."""
    vdd, vcm = corner.vdd, corner.param("vcm")
    sel1, sel0 = SELECTS[line]
    lines = [f"* slice {index} trip search", spice.header(corner), spice.cells(corner, extra=(), blocks=spice.SLICE)]

    # supplies and clock
    lines += [f"vdd vdd 0 {vdd:g}", f"vclock clock_source 0 pulse(0 {vdd:g} 5n 60p 60p 9.94n 20n)",
              "rclock clock_source clock 100", "cclock clock 0 5f"]

    # input through the driver's impedance
    lines += [f"vinp inp_source 0 dc {vcm:g}", f"vinn inn_source 0 dc {vcm:g}",
              "rinp inp_source inp 100", "rinn inn_source inn 100", "cinp inp 0 60f", "cinn inn 0 60f"]

    # reference lines through the buffer's output impedance
    for name in LINES:
        lines += [f"vref{name.lower()} ref{name.lower()}_source 0 dc {references[name]:.6f}",
                  f"rref{name.lower()} ref{name.lower()}_source ref{name.lower()} {BUFFER_OHMS:g}",
                  f"cref{name.lower()} ref{name.lower()} 0 60f"]

    # select lines and the slice
    lines += [f"vsel1 sel1 0 dc {vdd * sel1:g}", f"vsel0 sel0 0 dc {vdd * sel0:g}",
              "xslice clock inp inn refcp refcn refup refun refdp refdn sel1 sel0 dout vdd 0 slice",
              "cdout dout 0 10f"]

    # A step of 100 ps and trtol=1 keep the regeneration accurate to well under 0.1 mV.
    lines += [".option trtol=1 noopiter"]

    # mismatch of this slice
    lines += [".control", mismatch.alter_lines(seed, {"xslice": f"slice{index}"}).rstrip()]

    # bisect over two clock cycles, judging the second decision
    lines += [f"let lo = {-SEARCH_MV / 1000:g}", f"let hi = {SEARCH_MV / 1000:g}", "let step = 0",
              f"while step < {STEPS}",
              "  let mid = (lo + hi) / 2",
              f"  let vp = {vcm:g} + mid / 2", f"  let vn = {vcm:g} - mid / 2",
              "  alter vinp dc = vp", "  alter vinn dc = vn",
              "  tran 0.1n 34n",
              "  meas tran decided find v(dout) at=33.5n",
              f"  if decided > {vdd / 2:g}", "    let hi = mid", "  else", "    let lo = mid", "  end",
              "  let step = step + 1", "end",
              "let trip = (lo + hi) / 2 * 1000",
              "echo trip_mv = $&trip", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trip(job):
    corner_name, index, seed, references, line, folder = job
    corner = spice.corner(corner_name)
    text = spice.run(trip_deck(corner, index, seed, references, line), Path(folder) / f"slice{index}_{line}", "trip")
    value = spice.values(text, "trip_mv")["trip_mv"]
    if abs(value) > SEARCH_MV - 1:
        raise spice.SpiceError(f"slice {index} trips at the edge of the search ({value:.1f} mV)")
    return value


def search(corner, seed, folder, references=None, lines=None, workers=None):
    """Trip points in mV of the slices that lines names (all 31 at REFC by default), in parallel."""
    references = references or nominal_references(corner)
    lines = lines or {index: "C" for index in range(SLICES)}
    workers = workers or int(os.environ.get("WORKERS", os.cpu_count() or 1))
    jobs = [(corner.name, index, seed, references, line, str(folder)) for index, line in lines.items()]
    found = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for (_, index, *_), value in zip(jobs, pool.map(trip, jobs)):
            found[index] = value
            print(f"  slice {index:2d} on REF{lines[index]}: trip {value:+7.2f} mV", flush=True)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bisect every slice's trip point")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--workers", type=int)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    corner = spice.corner(args.corner)
    folder = Path(args.out or spice.ROOT / "build" / "thresholds" / f"{corner.process}_seed{args.seed}")
    print(f"thresholds: {SLICES} slices at {corner.name}, seed {args.seed}, runs in {folder}", flush=True)
    found = search(corner, args.seed, folder / "runs", workers=args.workers)
    result = {"corner": corner.name, "seed": args.seed, "source": "schematic",
              "thresholds_mv": [found[index] for index in range(SLICES)]}
    (folder / "thresholds.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"thresholds: written to {folder / 'thresholds.json'}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
