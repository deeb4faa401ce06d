"""Foreground trim on simulated thresholds."""

import argparse
import json
import sys
from pathlib import Path

from . import levels, measure, spice, thresholds, trim

SLICES = 31
LINES = ("CP", "CN", "UP", "UN", "DP", "DN")
PRESET_CODE = 15


def references(tables, codes):
    return {line: float(tables[line][codes[line]]) for line in LINES}


def trim_flow(corner, seed, folder, workers=None, method="searched"):
    """Levels, centre thresholds, first trim, moved slices bisected again, final trim, final thresholds."""
    folder = Path(folder)
    print(f"trim: reference levels at {corner.name}", flush=True)
    tables = levels.simulate(corner, seed, folder / "levels")

    # bisect every slice on the centre line
    start_codes = {"CP": 16, "CN": 16, **{line: PRESET_CODE for line in LINES[2:]}}
    print("trim: trip points on REFC (codes 16/16)", flush=True)
    centre = thresholds.search(corner, seed, folder / "centre", references(tables, start_codes), workers=workers)
    centre_list = [centre[index] for index in range(SLICES)]
    first = trim.trim(centre_list, tables, method=method)
    print(f"trim: first pass sigma_OS {first.sigma_os_mv:.2f} mV, shifts U {first.shifts_mv['U']:+.1f} D "
          f"{first.shifts_mv['D']:+.1f} mV, INL {first.inl_lsb:.3f} LSB", flush=True)

    # bisect the moved slices on their own lines
    moved_lines = {index: select for index, select in enumerate(first.selects) if select != "C"}
    print(f"trim: bisecting {len(moved_lines)} moved slices on their lines", flush=True)
    moved = thresholds.search(corner, seed, folder / "moved", references(tables, first.codes), lines=moved_lines,
                              workers=workers)
    measured_reference = 1000 * (tables["CP"][16] - tables["CN"][16])
    shifts = {}
    for index, select in moved_lines.items():
        line = {"U": ("UP", "UN"), "D": ("DP", "DN")}[select]
        shifts[index] = 1000 * (tables[line[0]][first.codes[line[0]]] - tables[line[1]][first.codes[line[1]]]) - measured_reference
    gains = measure.gain_ratios(moved, centre, shifts)
    for index in sorted(gains):
        print(f"gain_ratio_slice{index} = {gains[index]:.4f}", flush=True)

    # choose the codes once more with the measured gains
    final = trim.trim(centre_list, tables, gains=gains, method=method)
    print(f"trim: final sigma_OS {final.sigma_os_mv:.2f} mV, codes {final.codes}, INL {final.inl_lsb:.3f} LSB, "
          f"span {final.span_codes}", flush=True)

    # bisect every slice as trimmed
    print("trim: trip points of every slice as trimmed", flush=True)
    # The trim's own thresholds at the final codes lie within a few millivolts of the bisected ones.
    trimmed = thresholds.search(corner, seed, folder / "trimmed", references(tables, final.codes),
                                lines=dict(enumerate(final.selects)), workers=workers,
                                expected=dict(enumerate(final.thresholds_mv)))
    result = {"corner": corner.name, "seed": seed, "source": "schematic", "method": method,
              "tables_v": {line: list(map(float, values)) for line, values in tables.items()},
              "centre_mv": centre_list, "first": first.as_dict(), "gains": {str(k): v for k, v in gains.items()},
              "final": final.as_dict(), "trimmed_mv": [trimmed[index] for index in range(SLICES)]}
    (folder / "trim.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bisect, trim, bisect the moved slices and trim again")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--workers", type=int)
    parser.add_argument("--method", default="searched", choices=trim.METHODS)
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    corner = spice.corner(args.corner)
    folder = Path(args.out or spice.ROOT / "build" / "trim" / f"{corner.process}_seed{args.seed}_{args.method}")
    print(f"trim: {corner.name}, seed {args.seed}, {args.method} trim, runs in {folder}", flush=True)
    result = trim_flow(corner, args.seed, folder, args.workers, args.method)
    final = result["final"]
    print(f"trim: codes {final['codes']}", flush=True)
    print(f"trim: selects {''.join(final['selects'])} (slice 0 first)", flush=True)
    print(f"trim: written to {folder / 'trim.json'}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
