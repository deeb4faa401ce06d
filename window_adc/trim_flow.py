"""Foreground trim on simulated thresholds."""

import argparse
import json
import sys
from pathlib import Path

from . import levels, spice, thresholds, trim

SLICES = 31
LINES = ("CP", "CN", "UP", "UN", "DP", "DN")
PRESET_CODE = 15


def references(tables, codes):
    return {line: float(tables[line][codes[line]]) for line in LINES}


def trim_flow(corner, seed, folder, workers=None, method=trim.DEFAULT_METHOD):
    """Levels, centre thresholds, the trim's rounds on bisected moved slices, final thresholds."""
    folder = Path(folder)
    print(f"trim: reference levels at {corner.name}", flush=True)
    tables = levels.simulate(corner, seed, folder / "levels")

    # bisect every slice on the centre line
    start_codes = {"CP": 16, "CN": 16, **{line: PRESET_CODE for line in LINES[2:]}}
    print("trim: trip points on REFC (codes 16/16)", flush=True)
    centre = thresholds.search(corner, seed, folder / "centre", references(tables, start_codes), workers=workers)
    centre_list = [centre[index] for index in range(SLICES)]

    # bisect each candidate's moved slices on their own lines at its codes
    rounds_done = []

    def bisect(codes, lines, expected):
        rounds_done.append(len(lines))
        print(f"trim: round {len(rounds_done)}, bisecting slices {' '.join(f'{index}{line}' for index, line in sorted(lines.items()))} "
              f"at codes {codes}", flush=True)
        return thresholds.search(corner, seed, folder / f"round{len(rounds_done)}", references(tables, codes), lines=lines,
                                 workers=workers, expected=expected)

    rounds = trim.trim_rounds(centre_list, bisect, tables, method)
    final = rounds.final
    moved = {index: select for index, select in enumerate(final.selects) if select != "C"}
    print(f"trim: {len(moved)} moved slices: " + " ".join(f"{index}{select}" for index, select in sorted(moved.items())),
          flush=True)
    for line, gains in rounds.gains.items():
        for index in sorted(gains):
            print(f"gain_ratio_slice{index} = {gains[index]:.4f}  (REF{line})", flush=True)
    print(f"trim: final sigma_OS {final.sigma_os_mv:.2f} mV, codes {final.codes}, SNDR {final.sndr_db:.2f} dB, "
          f"INL {final.inl_lsb:.3f} LSB, span {final.span_codes}, median {final.trimmed_median_mv - final.median_mv:+.2f} mV "
          f"from the centre", flush=True)
    if final.span_short:
        print(f"trim: no candidate reaches {trim.MIN_SPAN} codes, the widest span found ({final.span_codes}) is kept",
              flush=True)

    # bisect the slices left on REFC at the final codes; the moved ones were bisected there already
    print("trim: trip points of the slices on REFC as trimmed", flush=True)
    # The trim's own thresholds at the final codes lie within a few millivolts of the bisected ones.
    stay = {index: "C" for index in range(SLICES) if index not in moved}
    found = thresholds.search(corner, seed, folder / "trimmed", references(tables, final.codes), lines=stay,
                              workers=workers, expected={index: final.thresholds_mv[index] for index in stay})
    for index in moved:
        found[index] = final.thresholds_mv[index]
    trimmed = [found[index] for index in range(SLICES)]

    # re-quantization table from the trimmed thresholds
    table = trim.requantization(trimmed, final.sigma_os_mv)
    print(f"trim: RQ table about the trimmed median {table.median_mv:+.2f} mV, LSB {table.lsb_mv:.3f} mV, "
          f"entries {table.entries[0]:+d} to {table.entries[-1]:+d}, {len(table.saturated)} saturated", flush=True)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_table(folder / spice.RQ_TABLE, table.entries)
    final_record = final.as_dict() | {"rq_table": list(table.entries), "rq_saturated": list(table.saturated),
                                      "rq_median_mv": table.median_mv, "rq_lsb_mv": table.lsb_mv}
    result = {"corner": corner.name, "seed": seed, "source": "schematic", "method": method,
              "tables_v": {line: list(map(float, values)) for line, values in tables.items()},
              "centre_mv": centre_list, "rounds": list(rounds.rounds), "chosen_round": rounds.chosen_round,
              "bisections": list(rounds.bisections),
              "gains": {line: {str(index): float(gain) for index, gain in gains.items()} for line, gains in rounds.gains.items()},
              "final": final_record, "trimmed_mv": trimmed}
    (folder / "trim.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bisect, trim, bisect the moved slices in rounds, bisect as trimmed")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--workers", type=int)
    parser.add_argument("--method", default=trim.DEFAULT_METHOD, choices=trim.METHODS)
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    corner = spice.corner(args.corner)
    folder = Path(args.out or spice.ROOT / "build" / "trim" / f"{corner.process}_seed{args.seed}_{args.method}")
    print(f"trim: {corner.name}, seed {args.seed}, {args.method} trim, runs in {folder}", flush=True)
    result = trim_flow(corner, args.seed, folder, args.workers, args.method)
    final = result["final"]
    print(f"trim: codes {final['codes']}", flush=True)
    print(f"trim: selects {''.join(final['selects'])} (slice 0 first)", flush=True)
    print(f"trim: RQ table {' '.join(f'{entry:+d}' for entry in final['rq_table'])}", flush=True)
    print(f"trim: written to {folder / 'trim.json'} and {folder / spice.RQ_TABLE}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
