"""Block benches at the range crossings."""

import argparse
import concurrent.futures
import dataclasses
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from . import levels, spice, wake

ROOT = spice.ROOT
BENCHES = ROOT / "benches"
FOLDER = ROOT / "build" / "crossings"
DOCUMENT = ROOT / "doc" / "crossings.rst"
CONFIGURATION = ROOT / "signoff" / "adc.toml"
SEED = 7
WORKERS = 2

FIGURES = {
    "resolve": ("resolve_ns", "trip_mv"),
    "bias_start": ("start_ns", "ibuf_ua"),
    "refbuf_ac": ("phase_margin_deg",),
    "refbuf_dc": ("offset_max_mv", "tail_headroom_mv"),
    "pd_current": ("ipd_ua",),
    "levels": ("step_min_mv", "step_max_mv"),
    "wake": ("wake_ns", "early_valid_codes"),
}
BLOCK_BENCHES = ("resolve", "bias_start", "refbuf_ac", "refbuf_dc", "pd_current", "levels")
WAKE_CROSSING = "ff_1p08V_105C"

# The levels check of window_adc.levels, in mV a code in each line's own direction.
LEVEL_STEPS = {"levels.step_min_mv": (0.5, None), "levels.step_max_mv": (None, 4.0)}
DIRECTIONS = {"CP": 1, "CN": 1, "UP": 1, "UN": -1, "DP": -1, "DN": 1}

INCLUDE = re.compile(r'^(\s*\.include\s+)"?([^"\s]+)"?\s*$', re.I | re.M)


@dataclasses.dataclass
class Row:
    crossing: str
    bench: str
    figure: str
    value: float | None
    limit: tuple
    verdict: str
    reason: str = ""


def crossings():
    """The four crossings, with the typical corner's bench parameters."""
    params = spice.corner("tt").params
    return [
        spice.Corner("ff_1p08V_105C", "ff", 1.08, 105.0, "bcs", "bcs", "bcs", params),
        spice.Corner("ss_1p32V_m40C", "ss", 1.32, -40.0, "wcs", "wcs", "wcs", params),
        spice.Corner("ss_rcbcs_1p08V_m40C", "ss", 1.08, -40.0, "bcs", "bcs", "bcs", params),
        spice.Corner("ff_rcwcs_1p32V_105C", "ff", 1.32, 105.0, "wcs", "wcs", "wcs", params),
    ]


def limits(paths=(spice.LIMITS, CONFIGURATION)):
    """(min, max) of each figure from the sign-off rows; stretch and statistical rows are left out."""
    found = dict(LEVEL_STEPS)
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if row.get("stretch") or "statistic" in row or "samples" in row:
                continue
            low, high = found.get(row["figure"], (None, None))
            if "min" in row:
                low = row["min"] if low is None else max(low, row["min"])
            if "max" in row:
                high = row["max"] if high is None else min(high, row["max"])
            found[row["figure"]] = (low, high)
    return found


def judge(value, limit):
    """pass, miss or no limit, with the distance to a missed limit."""
    low, high = limit
    if low is None and high is None:
        return "no limit", ""
    if low is not None and value < low:
        return "miss", f"{low - value:.3g} below"
    if high is not None and value > high:
        return "miss", f"{value - high:.3g} above"
    return "pass", ""


def read_figures(text):
    """Every 'name = number' in a log; a garbled number counts as missing."""
    found = {}
    for name, number in spice.VALUE.findall(text):
        try:
            value = float(number)
        except ValueError:
            found.pop(name.lower(), None)
            continue
        if np.isfinite(value):
            found[name.lower()] = value
    return found


def judge_figures(crossing, bench, found, known_limits):
    """A row for each of the bench's figures; a figure the run did not print is a failed run."""
    rows = []
    for figure in FIGURES[bench]:
        limit = known_limits.get(f"{bench}.{figure}", (None, None))
        if figure not in found:
            rows.append(Row(crossing, bench, figure, None, limit, "failed run", f"the run printed no {figure}"))
            continue
        verdict, reason = judge(found[figure], limit)
        rows.append(Row(crossing, bench, figure, found[figure], limit, verdict, reason))
    return rows


def resolve_includes(text, folder, deck):
    """Includes made absolute, so that the deck runs from its own run folder."""

    def absolute(found):
        target = Path(found.group(2))
        if not target.is_absolute():
            target = (folder / target).resolve()
        if not target.is_file():
            raise spice.SpiceError(f"{deck} includes {found.group(2)}, which is missing")
        return f'{found.group(1)}"{target}"'

    return INCLUDE.sub(absolute, text)


def bench_deck(name, corner):
    """A bench deck with the corner's header after its title and its includes resolved."""
    title, _, body = (BENCHES / f"{name}.sp").read_text().partition("\n")
    return f"{title}\n{spice.header(corner)}{resolve_includes(body, BENCHES, f'benches/{name}.sp')}"


def level_steps(table):
    """Smallest and largest step in mV a code over the six lines, each in its own direction."""
    steps = [np.diff(values) * DIRECTIONS[line] * 1000 for line, values in table.items()]
    if len(steps) != len(DIRECTIONS) or any(len(step) != levels.CODES - 1 for step in steps):
        raise spice.SpiceError("the levels table lacks a line or a code")
    steps = np.concatenate(steps)
    return {"step_min_mv": float(steps.min()), "step_max_mv": float(steps.max())}


def level_table(text):
    names = [f"level_{line.lower()}_{code}" for line in levels.LINES for code in range(levels.CODES)]
    found = spice.values(text, *names)
    return {line: np.array([found[f"level_{line.lower()}_{code}"] for code in range(levels.CODES)])
            for line in levels.LINES}


def run_levels(corner, folder):
    """The levels check; a line outside its steps is a miss, so the figures are read from its log."""
    try:
        levels.simulate(corner, SEED, folder)
    except spice.SpiceError as error:
        if "steps from" not in str(error):
            raise
    return level_steps(level_table((folder / "levels.log").read_text(errors="replace")))


def run_wake(corner, folder):
    """The wake run with PD released just after an edge, then its figures."""
    wake_ns, early, settled, codes, valid = wake.run(corner, "late", folder)
    lines = [f"n_h: {' '.join(map(str, codes))}", f"valid: {' '.join(map(str, valid))}",
             f"settled codes: {' '.join(f'{code:g}' for code in settled)}",
             f"early_valid_codes = {early}", f"wake_ns = {wake_ns:.2f}"]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    return {"wake_ns": float(wake_ns), "early_valid_codes": float(early)}


def run_deck(name, corner, folder):
    return read_figures(spice.run(bench_deck(name, corner), folder, "run"))


def run_one(corner, bench, known_limits):
    """One bench at one crossing in its own folder, as rows; any failure is a row that says why."""
    folder = FOLDER / corner.name / bench
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    start = time.monotonic()
    try:
        if bench == "levels":
            found = run_levels(corner, folder)
        elif bench == "wake":
            found = run_wake(corner, folder)
        else:
            found = run_deck(bench, corner, folder)
        rows = judge_figures(corner.name, bench, found, known_limits)
    except Exception as error:
        reason = str(error).replace(f"{ROOT}/", "").splitlines()[0]
        rows = [Row(corner.name, bench, "", None, (None, None), "failed run", reason)]
    seconds = time.monotonic() - start
    summary = ", ".join(" ".join(word for word in (row.figure, format_value(row.value), row.verdict, row.reason)
                                 if word) for row in rows)
    print(f"crossings: {corner.name} {bench} done in {seconds:.0f} s: {summary}", flush=True)
    return rows


def jobs():
    """Every bench at every crossing, the long wake run first so that it overlaps the rest."""
    found = [(corner, "wake") for corner in crossings() if corner.name == WAKE_CROSSING]
    found += [(corner, bench) for corner in crossings() for bench in BLOCK_BENCHES]
    return found


def run_all(workers=WORKERS):
    known_limits = limits()
    work = jobs()
    rows = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(workers, WORKERS)) as pool:
        futures = {pool.submit(run_one, corner, bench, known_limits): (corner, bench) for corner, bench in work}
        for future in concurrent.futures.as_completed(futures):
            corner, bench = futures[future]
            try:
                rows[corner.name, bench] = future.result()
            except Exception as error:
                rows[corner.name, bench] = [Row(corner.name, bench, "", None, (None, None), "failed run",
                                                f"worker stopped: {error}")]
    names = [corner.name for corner in crossings()]
    order = list(BLOCK_BENCHES) + ["wake"]
    return [row for key in sorted(rows, key=lambda key: (names.index(key[0]), order.index(key[1])))
            for row in rows[key]]


def format_value(value):
    return "" if value is None else f"{value:.4g}"


def format_limit(limit):
    low, high = limit
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return ""


def simple_table(header, lines):
    """A reStructuredText simple table; the last column may run past its border."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    widths = [max(width, 1) for width in widths]
    border = "  ".join("=" * width for width in widths)

    def format_line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([border, format_line(header), border, *(format_line(line) for line in lines), border])


def source_state():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def document(rows, state):
    """doc/crossings.rst from the rows of one run."""
    corners = crossings()
    crossing_lines = [(corner.name, corner.process, f"{corner.vdd:g} V", f"{corner.temp:g} C",
                       corner.res, corner.cap) for corner in corners]
    result_lines = [(row.crossing, row.bench, row.figure, format_value(row.value), format_limit(row.limit),
                     row.verdict, row.reason) for row in rows]
    misses = sum(row.verdict == "miss" for row in rows)
    failures = sum(row.verdict == "failed run" for row in rows)
    text = f"""Range crossings
===============

.. This file is generated by ``make crossings`` (window_adc.crossings). Edit the module, not this file.

This page is written by ``make crossings``, which runs each block's shortest bench once at the crossings of
the supply, temperature and process ranges that the three sign-off corners leave out. Every figure below
comes from the schematic (the block files under ``spice/``), in ngspice, from one run of source state
``{state}``, with mismatch seed {SEED} where a bench draws it.

Crossings
---------

{simple_table(("crossing", "transistors", "supply", "temperature", "resistors", "capacitors"), crossing_lines)}

The bench parameters are those of the typical corner (VREF {corners[0].param('vref'):g} V, common mode \
{corners[0].param('vcm'):g} V). The wake bench of the
whole macro, about ten minutes on one thread, runs at ``{WAKE_CROSSING}`` alone.

Results
-------

The limits are the sign-off rows' (the specification's, and the project's own for ``early_valid_codes``),
applied at every crossing, and the levels check's 0.5 to 4 mV a code. A figure without a limit is printed
for comparison with the corners. A failed run is a row with its reason, and counts as failed.

{simple_table(("crossing", "bench", "figure", "value", "limit", "verdict", "reason"), result_lines)}

This run gave {misses} misses and {failures} failed runs.

Running it
----------

You run ``make crossings`` from the project's root. It runs two benches at a time, each in its own folder
``build/crossings/CROSSING/BENCH/`` (deck ``run.sp`` or ``levels.sp``, log beside it, and ``post.log`` for
the wake figures), and writes this page again. The decks are the files under ``benches/`` with the
crossing's models, temperature and parameters inserted after the title line and their includes made absolute.
"""
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches at the range crossings")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)

    # run every bench, two at a time
    work = jobs()
    print(f"crossings: {len(work)} runs on {min(args.workers, WORKERS)} workers, folders under {FOLDER}",
          flush=True)
    rows = run_all(args.workers)

    # write the page
    DOCUMENT.write_text(document(rows, source_state()))
    misses = [row for row in rows if row.verdict in ("miss", "failed run")]
    for row in misses:
        print(f"crossings: {row.verdict}: {row.crossing} {row.bench} {row.figure} {format_value(row.value)} "
              f"{row.reason}", flush=True)
    print(f"crossings: {len(rows)} rows, {len(misses)} missed or failed, written to {DOCUMENT}", flush=True)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
